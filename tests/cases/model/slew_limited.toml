# One input device is off once the error passes It / gm = 20 mV, so the
# output slews at 20 uA / 10 pF = 2 V/us down to that error, then settles with
# tau = 10 pF / 1 mS = 10 ns:
#   (0.25 - 0.02) V / 2 V/us + 10 ns ln(20 mV / 1 mV) = 115.0 + 29.96 = 144.96 ns
# The common-source device is linear and strong, so both edges take the same time.
[core]
i_tail = 20e-6
gm_pair = 1e-3
i_stage2 = 1e-3
gm_stage2 = 10e-3
c_miller = 10e-12
c_out1 = 0.1e-12
c_out = 0.1e-12
r_zero = 100.0
pair = "cutoff"
stage2 = "linear"

[expect]
step = 0.25
settle_ns = 144.96
