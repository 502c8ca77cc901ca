# A nodal admittance matrix taken at 1 MHz, written as its real part (S) and
# its imaginary part over omega (F). Entries are [row, column, value] with
# nodes named as the model names them. Cc is 2 pF between cz and out, and
# the common-source device's gate-drain capacitance is 0.1 pF.
frequency = 1e6
load_capacitance = 5e-12

[operating_point]
i_tail = 20e-6
i_inp = 10e-6
i_cs = 150e-6
r_load = 50.0

[conductance]
entries = [
    ["tail", "tail", 350e-6], ["tail", "inp", -150e-6], ["tail", "vbt", 100e-6],
    ["d1", "d1", 200e-6], ["d1", "out", 150e-6],
    ["out1", "out1", 501e-6], ["out1", "inp", 150e-6], ["out1", "d1", 200e-6], ["out1", "cz", -500e-6],
    ["cz", "out1", -500e-6], ["cz", "cz", 500e-6],
    ["out", "out", 50e-6], ["out", "out1", 3e-3], ["out", "vbp", 1.5e-3],
    ["inp", "inp", 1e-9],
    ["vbp", "vbp", 100e-6],
    ["vbt", "vbt", 100e-6],
]

[capacitance]
entries = [
    ["tail", "tail", 0.8e-12], ["d1", "d1", 0.7e-12], ["out1", "out1", 1.3e-12],
    ["out1", "out", -0.1e-12], ["out", "out1", -0.1e-12],
    ["cz", "cz", 2.01e-12], ["cz", "out", -2e-12], ["out", "cz", -2e-12],
    ["out", "out", 2.6e-12], ["inp", "inp", 0.8e-12], ["vbp", "vbp", 4e-12], ["vbt", "vbt", 1e-12],
]

[expect]
c_miller = 2.1e-12
c_out1 = 1.2e-12
c_out = 5.5e-12
r_zero = 2000.0
gm_pair = 150e-6
