# Seven 6 kOhm units and a 5 kOhm top unit under a 1 kOhm source: 48 kOhm in
# all, so tap k is k/8 of the source. Each mux switch is 500 ohm at any level.
units = [6e3, 6e3, 6e3, 6e3, 6e3, 6e3, 6e3, 5e3]
r_foot = 0.0
switch_conductance = 2e-3
c_direct = 30e-15
c_both = 40e-15
c_tap = 25e-15
