# A wake with hand answers for its PD buffer and bias path. The buffer's first
# stage sources a constant 2 uA and its second sinks 300 uS times PDI. Every
# device law switches fully within 1 mV of its operating point, and every pass
# gate is 10 mS. Times are in ns from PD falling.
#
# PD falls 1.26 V and pulls PDB to -10 fF x 1.26 V / 50 fF = -0.252 V. PDB
# then reaches the 0.9 V trip point in 50 fF x 1.152 V / 2 uA = 28.8 ns, and
# PDI falls to half the supply in 300 fF / 300 uS x ln 2 = 0.693 ns, a lag of
# 29.49 ns.
#
# The bias current then charges 0.1 pF on IBIAS and 0.9 pF on VBN, 9 mV apart
# across 1 kOhm, until VBN reaches 0.7 V and the mirror takes the current:
# (0.1 pF x 0.709 V + 0.9 pF x 0.7 V) / 10 uA = 70.09 ns.
#
# Each 10 uA leg then pulls its bias gate 0.795 V down from VDD to 5 mV above
# its operating point. Unkicked, VBP (1 pF) takes 79.5 ns and VBT (0.5 pF)
# 39.75 ns. Kicked, three more legs and 0.5 pF more on each gate's speed-up
# node give 1.5 pF x 0.795 V / 40 uA = 29.81 ns and 1 pF x 0.795 V / 40 uA =
# 19.88 ns.

vdd = 1.8
c_vbp = 1e-12
c_vbt = 0.5e-12

[buffer]
c_pdb = 50e-15
c_pd_pdb = 10e-15
c_pdi = 300e-15
first_current = 2e-6
second_conductance = 300e-6
trip = 0.9

[bias]
i_bias = 10e-6
r_cascode = 1e3
c_ibias = 0.1e-12
c_vbn = 0.9e-12
v_ibias = 0.709
v_vbn = 0.7
c_dp = 0.5e-12
c_dt = 0.5e-12
switch_conductance = 10e-3

[levels]
tail = 1.2
d1 = 0.6
out1 = 0.6
cz = 0.6
out = 0.5
inp = 0.5
vbp = 1.0
vbt = 1.0

[expect]
lag_ns = 29.49
vbp_kicked_ns = 129.39
vbp_unkicked_ns = 179.08
vbt_kicked_ns = 119.46
vbt_unkicked_ns = 139.33
