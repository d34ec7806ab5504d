* Rail sweep for the thresholds
.control
dc Vsrc $&sweep_top $&sweep_bottom -0.5m
let rail = v(vmon)
let rst = v(rst_n)
let ready = v(xdut.ready)
let vref = v(xdut.xcore.vref)
let tap = v(xdut.tap)
wrdata dc_down.txt rail rst ready vref tap
dc Vsrc $&sweep_bottom $&sweep_top 0.5m
let rail = v(vmon)
let rst = v(rst_n)
let ready = v(xdut.ready)
let vref = v(xdut.xcore.vref)
let tap = v(xdut.tap)
wrdata dc_up.txt rail rst ready vref tap
.endc
