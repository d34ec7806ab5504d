* Threshold and hysteresis, quasi-static ramp of the rail
* Run by benches/dc_ramp.py, which includes the corner, the core and the other blocks first
.include ip/bod_top.spice
.include benches/monitor.inc
.save v(vmon) v(rst_n) v(xdut.good) v(xdut.ready) v(xdut.xcore.vref) v(xdut.tap)

* A slow transient ramp, not a DC sweep: the comparator's and the Schmitt trigger's latches fold at
* the thresholds, where a DC sweep had to solve the whole monitor afresh and could land the reference
* in another state. In time each latch flips from the state it held, as on the chip.
* The rail powers up from 0 V in 10 us, so the operating point is the unpowered circuit, and holds
* its top for 60 us while vref settles and ready rises. It then falls to 0.4 V and climbs back:
* 0.2 mV/us between 1.12 V and 0.96 V, where the thresholds lie, 0.4 mV/us below 0.96 V, where ready
* switches, and 10 mV/us above 1.12 V. Ready lags too: at ss_cold it fell at 0.795 V at 2 mV/us and at
* 0.807 V at 0.4 mV/us, against 0.813 V in the DC sweep (design notes). Near its trip the comparator regenerates slowly, so at
* 0.2 mV/us the falling threshold reads about 1.5 mV below the DC fold and the rising one about as
* much above it (0.5 mV at 0.05 mV/us; design notes).
.param ramp_top={vdd} ramp_bottom=0.4
.param ramp_fine=0.2k ramp_low=0.4k ramp_fast=10k win_high=1.12 win_low=0.96
.param ramp_t1=70u
.param ramp_t2={ramp_t1+(ramp_top-win_high)/ramp_fast}
.param ramp_t3={ramp_t2+(win_high-win_low)/ramp_fine}
.param ramp_t4={ramp_t3+(win_low-ramp_bottom)/ramp_low}
.param ramp_t5={ramp_t4+(win_low-ramp_bottom)/ramp_low}
.param ramp_t6={ramp_t5+(win_high-win_low)/ramp_fine}
.param ramp_t7={ramp_t6+(ramp_top-win_high)/ramp_fast}
.csparam ramp_end={ramp_t7+10u}
Vrail vmon 0 PWL(0 0 10u {ramp_top} {ramp_t1} {ramp_top} {ramp_t2} {win_high} {ramp_t3} {win_low}
+ {ramp_t4} {ramp_bottom} {ramp_t5} {win_low} {ramp_t6} {win_high} {ramp_t7} {ramp_top})

* benches/dc_ramp.py runs this deck and chooses the integration method
.control
* Steps of at most 0.1 us, as in the transient decks' threshold search. With 1 us to 0.5 us a step
* could span a latch's whole regeneration, and more runs stopped on 'timestep too small'.
tran 10n $&ramp_end 0 0.1u
rusage time
let rail = v(vmon)
let rst = v(rst_n)
let good = v(xdut.good)
let ready = v(xdut.ready)
let vref = v(xdut.xcore.vref)
let tap = v(xdut.tap)
wrdata dc_sweep.txt rail rst good ready vref tap
.endc
.end
