[[device]]
cell = "refbuf_stage2"
name = "xcs"
model = "nfet_01v8"
corner = "tt"
gmid = 15.0
l = 1.0
id = 10e-6
vds = 0.3
