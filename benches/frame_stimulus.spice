* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* STIMULUS
* CLK rises at k x 100 ns and is high for the first 50 ns of each period.
*   0.53 us  PD falls with CLK high (first wake)
*   3 us     REFIN steps 0.25 V away from vref, and back at 4 us
*   5 us     REFIN goes to 0.55 V, a third judged step when vref is 0.3 V
*   6 us     REFIN falls to 0.3 V, and PD rises 20 ns later with CLK high
*   7 us     REFIN returns to vref while powered down
*   7.375 us PD falls with CLK high, then a 500 ns PD pulse from 7.575 us with CLK low
*   8.075 us second wake, held to the end
vrefin refin_src 0 pwl(0 {vref} 3u {vref} 3.001u {0.85-vref} 4u {0.85-vref} 4.001u {vref}
+ 5u {vref} 5.001u 0.55 6u 0.55 6.001u 0.3 7u 0.3 7.001u {vref})
rrefin refin_src refin 1k
vpd pd_src 0 pwl(0 {vdd} 0.53u {vdd} 0.531u {0.3*vdd} 6.02u {0.3*vdd} 6.021u {vdd}
+ 7.375u {vdd} 7.376u {0.3*vdd} 7.575u {0.3*vdd} 7.576u {vdd} 8.075u {vdd} 8.076u {0.3*vdd})
rpd pd_src pd 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 100

* CIRCUIT
xrefbuf refin refout ibias pd clk ready vdd_pin 0 refbuf

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
