* Rail source with a DC sweep down and back up
* In DC, enable is 1 and the sweep node runs 0 to 3 (bottom, top, bottom, top). In the transient, enable is 0
* and the rail follows the deck's own source at src_pwl.
Vsweep sweep 0 0
Venable enable 0 0
Bsweep src src_pwl V = v(enable) * (pwl(v(sweep), 0, {sweep_bottom}, 1, {sweep_top}, 2, {sweep_bottom}, 3, {sweep_top}) - v(src_pwl))
