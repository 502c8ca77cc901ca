Sequencer co-simulation smoke test

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/refbuf_seq_cosim.spice
.model refbuf_seq_cosim d_cosim simulation="$ROOT/build/seq/refbuf_seq_cosim.so"

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK AND POWER-DOWN
* Rising clock edges cross mid-rail at 0.5 ns + k * 100 ns. PD falls at
* 1.07 us (clock low) and at 4.02 us (clock high), and rises at 3.07 us
* and 6.02 us.
vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_source clk 100
vpd pd_source 0 PWL(0 {vdd} 1.0695u {vdd} 1.0705u 0 3.0695u 0 3.0705u {vdd}
+ 4.0195u {vdd} 4.0205u 0 6.0195u 0 6.0205u {vdd})
rpd pd_source pd 100

* LEVEL
* GSEL is tied to 10, the 5/8 tap. HG rises 20 ns after the clock edge at
* 2.0 us and falls 20 ns after the one at 2.5 us, in the first wake.
vgsel1 gsel1 0 {vdd}
vgsel0 gsel0 0 0
vhg hg_source 0 PWL(0 0 2.0195u 0 2.0205u {vdd} 2.5195u {vdd} 2.5205u 0)
rhg hg_source hg 100

* SEQUENCER
xseq clk pd hg gsel1 gsel0 kick ready select8 select7 select6 select5 select4 foot vdd 0 refbuf_seq
ckick kick 0 5f
cready ready 0 5f
cselect8 select8 0 5f
cselect7 select7 0 5f
cselect6 select6 0 5f
cselect5 select5 0 5f
cselect4 select4 0 5f
cfoot foot 0 5f

.control
set num_threads=1
tran 0.1n 6.3u

let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 0.9
let low = v(vdd)[0] * 0.1
let margin = 5e-9
let failures = 0

* RESET STATE
let kick_reset = -1
let ready_reset = -1
meas tran kick_reset FIND v(kick) AT=0.5u
meas tran ready_reset FIND v(ready) AT=0.5u
if kick_reset < 0 | kick_reset > low | ready_reset < 0 | ready_reset > low
  echo "FAIL reset state: kick $&kick_reset V, ready $&ready_reset V"
  let failures = failures + 1
end

* WAKE WITH THE CLOCK LOW
* Kick rises with PD falling. Release at the second rising edge after PD
* falls, kick low at the fourth edge and ready high at the sixth.
let kick_rise_low = -1
let kick_fall_low = -1
let ready_rise_low = -1
meas tran kick_rise_low TRIG v(pd) VAL=$&half FALL=1 TARG v(kick) VAL=$&half RISE=1
meas tran kick_fall_low TRIG v(pd) VAL=$&half FALL=1 TARG v(kick) VAL=$&half FALL=1
meas tran ready_rise_low TRIG v(pd) VAL=$&half FALL=1 TARG v(ready) VAL=$&half RISE=1
if kick_rise_low < 0 | kick_rise_low > margin
  echo "FAIL kick rise, clock low: $&kick_rise_low s"
  let failures = failures + 1
end
if kick_fall_low < 330.5e-9 | kick_fall_low > 330.5e-9 + margin
  echo "FAIL kick fall, clock low: $&kick_fall_low s"
  let failures = failures + 1
end
if ready_rise_low < 530.5e-9 | ready_rise_low > 530.5e-9 + margin
  echo "FAIL ready rise, clock low: $&ready_rise_low s"
  let failures = failures + 1
end

* WAKE WITH THE CLOCK HIGH
* The gated clock rises as PD falls, so every step comes one edge earlier.
let kick_rise_high = -1
let kick_fall_high = -1
let ready_rise_high = -1
meas tran kick_rise_high TRIG v(pd) VAL=$&half FALL=2 TARG v(kick) VAL=$&half RISE=2
meas tran kick_fall_high TRIG v(pd) VAL=$&half FALL=2 TARG v(kick) VAL=$&half FALL=2
meas tran ready_rise_high TRIG v(pd) VAL=$&half FALL=2 TARG v(ready) VAL=$&half RISE=2
if kick_rise_high < 0 | kick_rise_high > margin
  echo "FAIL kick rise, clock high: $&kick_rise_high s"
  let failures = failures + 1
end
if kick_fall_high < 280.5e-9 | kick_fall_high > 280.5e-9 + margin
  echo "FAIL kick fall, clock high: $&kick_fall_high s"
  let failures = failures + 1
end
if ready_rise_high < 480.5e-9 | ready_rise_high > 480.5e-9 + margin
  echo "FAIL ready rise, clock high: $&ready_rise_high s"
  let failures = failures + 1
end

* POWER-DOWN
let ready_fall_low = -1
let ready_fall_high = -1
meas tran ready_fall_low TRIG v(pd) VAL=$&half RISE=1 TARG v(ready) VAL=$&half FALL=1
meas tran ready_fall_high TRIG v(pd) VAL=$&half RISE=2 TARG v(ready) VAL=$&half FALL=2
if ready_fall_low < 0 | ready_fall_low > margin | ready_fall_high < 0 | ready_fall_high > margin
  echo "FAIL ready fall after PD rise: $&ready_fall_low s, $&ready_fall_high s"
  let failures = failures + 1
end

* KICK LOW IN POWER-DOWN AND WHILE READY IS HIGH
let kick_peak_reset = -1
let kick_peak_asleep = -1
let kick_peak_low = -1
let kick_peak_high = -1
meas tran kick_peak_reset MAX v(kick) FROM=0.1u TO=1.065u
meas tran kick_peak_asleep MAX v(kick) FROM=3.075u TO=4.015u
meas tran kick_peak_low MAX v(kick) FROM=1.61u TO=3.065u
meas tran kick_peak_high MAX v(kick) FROM=4.51u TO=6.015u
if kick_peak_reset < 0 | kick_peak_reset > low | kick_peak_asleep < 0 | kick_peak_asleep > low
  echo "FAIL kick high in power-down: $&kick_peak_reset V, $&kick_peak_asleep V"
  let failures = failures + 1
end
if kick_peak_low < 0 | kick_peak_low > low | kick_peak_high < 0 | kick_peak_high > low
  echo "FAIL kick high while ready is high: $&kick_peak_low V, $&kick_peak_high V"
  let failures = failures + 1
end

* LEVEL CHANGE
* The 5/8 tap and the foot rise and the direct path falls together at the
* next rising edge (2.1005 us), and the way back moves them together at
* 2.6005 us. Nothing may be left for the falling edge after it.
let skew = 1e-9
let direct_reset = -1
let foot_reset = -1
meas tran direct_reset FIND v(select8) AT=0.5u
meas tran foot_reset FIND v(foot) AT=0.5u
if direct_reset < high | foot_reset < 0 | foot_reset > low
  echo "FAIL level reset state: select8 $&direct_reset V, foot $&foot_reset V"
  let failures = failures + 1
end
let tap_rise = -1
let foot_rise = -1
let direct_fall = -1
meas tran tap_rise TRIG v(hg) VAL=$&half RISE=1 TARG v(select5) VAL=$&half RISE=1
meas tran foot_rise TRIG v(hg) VAL=$&half RISE=1 TARG v(foot) VAL=$&half RISE=1
meas tran direct_fall TRIG v(hg) VAL=$&half RISE=1 TARG v(select8) VAL=$&half FALL=1
if tap_rise < 80.5e-9 | tap_rise > 80.5e-9 + margin | foot_rise < 80.5e-9 | foot_rise > 80.5e-9 + margin
  echo "FAIL 5/8 tap or foot on HG rise: $&tap_rise s, $&foot_rise s"
  let failures = failures + 1
end
if direct_fall < 80.5e-9 | direct_fall > 80.5e-9 + margin | abs(direct_fall - tap_rise) > skew
  echo "FAIL direct path on HG rise: $&direct_fall s"
  let failures = failures + 1
end
let direct_rise = -1
let tap_fall = -1
let foot_fall = -1
meas tran direct_rise TRIG v(hg) VAL=$&half FALL=1 TARG v(select8) VAL=$&half TD=2.52u RISE=1
meas tran tap_fall TRIG v(hg) VAL=$&half FALL=1 TARG v(select5) VAL=$&half FALL=1
meas tran foot_fall TRIG v(hg) VAL=$&half FALL=1 TARG v(foot) VAL=$&half FALL=1
if direct_rise < 80.5e-9 | direct_rise > 80.5e-9 + margin
  echo "FAIL direct path on HG fall: $&direct_rise s"
  let failures = failures + 1
end
if tap_fall < 80.5e-9 | tap_fall > 80.5e-9 + margin | foot_fall < 80.5e-9 | foot_fall > 80.5e-9 + margin | abs(tap_fall - direct_rise) > skew
  echo "FAIL 5/8 tap or foot on HG fall: $&tap_fall s, $&foot_fall s"
  let failures = failures + 1
end

* One of the two paths is always on, no other tap ever is, and READY holds
let select_pair = v(select8) + v(select5)
let select_others = v(select7) + v(select6) + v(select4)
let select_pair_min = -1
let select_others_max = -1
let ready_min_level = -1
meas tran select_pair_min MIN select_pair FROM=1.9u TO=2.8u
meas tran select_others_max MAX select_others FROM=0.1u TO=6.3u
meas tran ready_min_level MIN v(ready) FROM=1.7u TO=3.06u
if select_pair_min < high | select_others_max < 0 | select_others_max > low
  echo "FAIL level paths: pair minimum $&select_pair_min V, other taps $&select_others_max V"
  let failures = failures + 1
end
if ready_min_level < high
  echo "FAIL ready moved on the level change: $&ready_min_level V"
  let failures = failures + 1
end

echo "failures = $&failures"
if failures > 0
  quit 1
end
echo "cosim smoke: pass"
quit 0
.endc

.end
