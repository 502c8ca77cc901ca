refbuf level block parameters, the string and switches on replicas and the block in each mux state

.param state=0

* BLOCK
* state 0 closes the direct path, 1 the direct path and the 4/8 tap together,
* and 2 the tap alone, with the foot on while the tap is. A unit AC current
* into INP gives the block's impedance there.
vrefin refin_src 0 {vref}
rrefin refin_src refin 1k
vselect8 select8 0 {vdd * (state < 2)}
vselect4 select4 0 {vdd * (state > 0)}
vfoot foot 0 {vdd * (state > 0)}
vselect7 select7 0 0
vselect6 select6 0 0
vselect5 select5 0 0
iinp 0 inp dc 0 ac 1
xlevel refin inp select8 select7 select6 select5 select4 foot r_vdd 0 refbuf_level

* STRING UNITS AND FOOT
* Each unit takes 0.1 V and the foot 1 mV, about what it carries in the string.
vsupply r_vdd 0 {vdd}
vu1 r_u1 0 0.1
vu2 r_u2 0 0.1
vu3 r_u3 0 0.1
vu4 r_u4 0 0.1
vu5 r_u5 0 0.1
vu6 r_u6 0 0.1
vu7 r_u7 0 0.1
vu8 r_u8 0 0.1
xu1 r_u1 0 0 {{refbuf_level xr1}}
xu2 r_u2 0 0 {{refbuf_level xr2}}
xu3 r_u3 0 0 {{refbuf_level xr3}}
xu4 r_u4 0 0 {{refbuf_level xr4}}
xu5 r_u5 0 0 {{refbuf_level xr5}}
xu6 r_u6 0 0 {{refbuf_level xr6}}
xu7 r_u7 0 0 {{refbuf_level xr7}}
xu8 r_u8 0 0 {{refbuf_level xr8}}
vfootd r_foot 0 1m
xfootr r_foot r_vdd 0 0 {{refbuf_level xfoot}}

* CLOSED MUX SWITCHES FOR THEIR CONDUCTANCE
vmux r_mux 0 0
vdirect r_direct r_mux 1m
vtap r_tap r_mux 1m
xdirect r_direct r_vdd r_mux 0 {{refbuf_level xs8}}
xtap r_tap r_vdd r_mux 0 {{refbuf_level xs4}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RESISTANCES
op
let r_u1 = 0.1 / -i(vu1)
let r_u2 = 0.1 / -i(vu2)
let r_u3 = 0.1 / -i(vu3)
let r_u4 = 0.1 / -i(vu4)
let r_u5 = 0.1 / -i(vu5)
let r_u6 = 0.1 / -i(vu6)
let r_u7 = 0.1 / -i(vu7)
let r_u8 = 0.1 / -i(vu8)
let r_foot = 1e-3 / -i(vfootd)
wrdata level_devices.dat r_u1 r_u2 r_u3 r_u4 r_u5 r_u6 r_u7 r_u8 r_foot

* MUX STATES
set appendwrite
foreach state 0 1 2
  alterparam state=$state
  reset
  op
  let state = $state
  let v_inp = v(inp)
  let v_refin = v(refin)
  wrdata level_op state v_inp v_refin
  ac lin 1 1meg 1meg
  let state = $state
  let z_inp = v(inp)
  wrdata level_z state real(z_inp) imag(z_inp)
end
unset appendwrite

* SWITCH SWEEP
* The currents must be saved after the last reset.
alterparam state=0
reset
save v(r_mux) i(vdirect) i(vtap)
dc vmux 0 0.7 0.005
let voltage = v(r_mux)
let g_direct = -i(vdirect) / 1e-3
let g_tap = -i(vtap) / 1e-3
wrdata level_switch voltage g_direct g_tap
.endc
.end
