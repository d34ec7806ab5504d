* Rail sweep for the thresholds
.control
* Sweep up, down and up again in one continuous DC sweep, so each point starts from the last
alter Venable dc = 1
option itl2=200
dc Vsweep 0 3 0.5m
let rail = v(vmon)
let rst = v(rst_n)
let ready = v(xdut.ready)
let vref = v(xdut.xcore.vref)
let tap = v(xdut.tap)
wrdata dc_sweep.txt rail rst ready vref tap
* Reload the circuit, so the transient starts from its own operating point with the sweep off
reset
.endc
