* Switching inverter bank

* Bench clock, 50 MHz with 100 ps edges through 50 ohm
Vclk clk_src 0 PULSE(0 {vdd} 1n 100p 100p 9.9n 20n)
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
