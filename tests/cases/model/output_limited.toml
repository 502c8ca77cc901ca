# The common-source device shuts off as REFOUT rises, so the rise is held by
# the load's 10 uA. With out1 falling as the tail's 4 uA leaves it through
# C1 = 1 pF beside Cc = 1 pF, the nodal equations give a rising rate of
#   (I2 - It Cc / (C1 + Cc)) / (Cout + Cc C1 / (C1 + Cc)) = 8 uA / 10.5 pF = 0.7619 V/us
# The fall is the tail alone, It / Cc = 4 V/us. The rates are in V/us.
[core]
i_tail = 4e-6
gm_pair = 1e-3
i_stage2 = 10e-6
gm_stage2 = 10e-3
c_miller = 1e-12
c_out1 = 1e-12
c_out = 10e-12
r_zero = 100.0
pair = "cutoff"
stage2 = "cutoff"

[expect]
step = 0.25
rise_rate = 0.7619
fall_rate = 4.0
