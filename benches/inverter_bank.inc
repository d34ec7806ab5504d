* Switching inverter bank

* Bench clock, 6.25 MHz with 100 ps edges through 50 ohm, from bank_start on
* Each edge rings the package against the decoupling for about 40 ns, so every edge of this clock
* gives the full bounce of a 50 MHz clock while the time steps scale with the number of edges.
* The period is no multiple of the ripple's 100 ns or the dips' 500 ns, so the edges sweep across both.
* bank_on = 0 stops the clock for the threshold search and the ripple bench's quiet run. It also
* stretches the period to 1 s, because every corner of a pulse is a breakpoint that restarts the
* time step, even at zero amplitude.
.param bank_period=160n bank_on=1 bank_start=1n
.param clock_period={bank_on*bank_period+(1-bank_on)*1}
.csparam bank_period={bank_period}
Vclk clk_src 0 PULSE(0 {bank_on*vdd} {bank_start} 100p 100p {clock_period/2-100p} {clock_period})
Rclk clk_src clk 50

* Sense the bank's own current
Vbank_sense vbank vbank_cells 0

* Clock buffer on the bank rail
Xbank_buf clk_b clk vbank_cells 0 sg13g2_buf_8

* Bank of large inverters, each into a wire and gate load
Xbank1 bank1 clk_b vbank_cells 0 sg13g2_inv_16
Xbank2 bank2 clk_b vbank_cells 0 sg13g2_inv_16
Xbank3 bank3 clk_b vbank_cells 0 sg13g2_inv_16
Xbank4 bank4 clk_b vbank_cells 0 sg13g2_inv_16
Xbank5 bank5 clk_b vbank_cells 0 sg13g2_inv_16
Xbank6 bank6 clk_b vbank_cells 0 sg13g2_inv_16
Xbank7 bank7 clk_b vbank_cells 0 sg13g2_inv_16
Xbank8 bank8 clk_b vbank_cells 0 sg13g2_inv_16
XCload1 bank1 0 cap_cmim w=40u l=40u
XCload2 bank2 0 cap_cmim w=40u l=40u
XCload3 bank3 0 cap_cmim w=40u l=40u
XCload4 bank4 0 cap_cmim w=40u l=40u
XCload5 bank5 0 cap_cmim w=40u l=40u
XCload6 bank6 0 cap_cmim w=40u l=40u
XCload7 bank7 0 cap_cmim w=40u l=40u
XCload8 bank8 0 cap_cmim w=40u l=40u
