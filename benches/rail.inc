* Rail source with a DC sweep down and back up
* In DC, enable is 1: the sweep node runs 0 to 3 (bottom, top, bottom, top), both ends of the supply path
* follow it and a switch ties the monitor's pin to it, so the sweep sees the monitor as the dc bench does.
* In the transient, enable is 0, the switch is open and the rail follows the deck's own source at src_pwl.
Vsweep sweep 0 0
Venable enable 0 0
Bsweep src src_pwl V = v(enable) * pwl(v(sweep), 0, {sweep_bottom}, 1, {sweep_top}, 2, {sweep_bottom}, 3, {sweep_top})
Bforce force 0 V = pwl(v(sweep), 0, {sweep_bottom}, 1, {sweep_top}, 2, {sweep_bottom}, 3, {sweep_top})
Sforce force vmon enable 0 force_switch
.model force_switch sw vt=0.5 vh=0 ron=1m roff=1e15
