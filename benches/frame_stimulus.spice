* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* STIMULUS
* CLK rises at k x 100 ns and is high for the first 50 ns of each period.
*   0.53 us  PD falls with CLK high (first wake)
*   1.5 us   REFIN steps 0.25 V away from vref, and back at 2 us
*   2.5 us   REFIN goes to 0.55 V, a third judged step when vref is 0.3 V
*   3 us     REFIN falls to 0.3 V, and PD rises 20 ns later with CLK high
*   3.5 us   REFIN returns to vref while powered down
*   3.875 us PD falls with CLK low, and rises again 200 ns later for a 500 ns pulse
*   4.575 us PD falls with CLK low (second wake), held to the end
vrefin refin_src 0 pwl(0 {vref} 1.5u {vref} 1.501u {0.85-vref} 2u {0.85-vref} 2.001u {vref}
+ 2.5u {vref} 2.501u 0.55 3u 0.55 3.001u 0.3 3.5u 0.3 3.501u {vref})
rrefin refin_src refin 1k
vpd pd_src 0 pwl(0 {vdd} 0.53u {vdd} 0.531u {0.3*vdd} 3.02u {0.3*vdd} 3.021u {vdd}
+ 3.875u {vdd} 3.876u {0.3*vdd} 4.075u {0.3*vdd} 4.076u {vdd} 4.575u {vdd} 4.576u {0.3*vdd})
rpd pd_src pd 100
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_src clk 100

* FIRST LEVEL
vhg hg 0 0
vgsel1 gsel1 0 0
vgsel0 gsel0 0 0

* CIRCUIT
xrefbuf refin refout ibias pd clk hg gsel1 gsel0 ready vdd_pin 0 refbuf

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
