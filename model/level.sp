refbuf level change to the 4/8 tap and back, kicker off

.param vref=0.3

* SUPPLIES AND BIAS
vbench vdd 0 {vdd}
vpin vdd vdd_pin 0
ibias vdd ibias 10u

* SELECTS
* HG rises with the CLK edge at rise and falls with the one at fall. As the
* sequencer drives them, the new select moves new_delay after the edge and the
* old one old_delay after it, and the foot moves with the tap's select. The
* block's own drivers make the new path before they break the old.
.csparam stop = {stop}
vselect8 select8 0 pwl(0 {vdd} {rise + old_delay} {vdd} {rise + old_delay + edge} 0
+ {fall + new_delay} 0 {fall + new_delay + edge} {vdd})
vselect4 select4 0 pwl(0 0 {rise + new_delay} 0 {rise + new_delay + edge} {vdd}
+ {fall + old_delay} {vdd} {fall + old_delay + edge} 0)
vfoot foot 0 pwl(0 0 {rise + new_delay} 0 {rise + new_delay + edge} {vdd}
+ {fall + old_delay} {vdd} {fall + old_delay + edge} 0)
vselect7 select7 0 0
vselect6 select6 0 0
vselect5 select5 0 0

* INPUTS
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
vpd pd_src 0 {0.3*vdd}
rpd pd_src pd 100
vkick kick_src 0 0
rkick kick_src kick 100

* CIRCUIT
xlevel refin inp select8 select7 select6 select5 select4 foot vdd_pin 0 refbuf_level
xota inp refout refout ibias pd pdi vbn vbp vbt vdd_pin 0 refbuf_ota
xkicker kick pdi vbn ibias vbp vbt vdd_pin 0 refbuf_kicker

* LOAD
xrload refout load sky130_fd_pr__res_generic_po w=2 l=2.02
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_pin) v(xlevel.gate8) v(xlevel.gate4) v(inp) v(refout)
tran 0.1n $&stop 0 0.2n
wrdata level_low.dat v(vdd_pin) v(xlevel.gate8) v(xlevel.gate4) v(inp) v(refout)
alterparam vref=0.55
reset
save v(vdd_pin) v(xlevel.gate8) v(xlevel.gate4) v(inp) v(refout)
tran 0.1n $&stop 0 0.2n
wrdata level_high.dat v(vdd_pin) v(xlevel.gate8) v(xlevel.gate4) v(inp) v(refout)
.endc
.end
