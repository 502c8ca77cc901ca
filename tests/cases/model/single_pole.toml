# A follower whose only slow pole is gm / Cc: tau = 10 pF / 100 uS = 100 ns.
# The pair and the common-source device are linear, so nothing slews, and a
# 0.25 V step settles to 1 mV in tau ln(250) = 552.1 ns.
[core]
i_tail = 20e-6
gm_pair = 100e-6
i_stage2 = 1e-3
gm_stage2 = 10e-3
c_miller = 10e-12
c_out1 = 0.1e-12
c_out = 0.1e-12
r_zero = 100.0
pair = "linear"
stage2 = "linear"

[expect]
step = 0.25
settle_ns = 552.146
