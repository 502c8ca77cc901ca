.subckt refbuf_ota INP INN OUT IBIAS PD PDI VBN VBP VBT VDD VSS

xbias IBIAS PD PDI pdb VBN VBP VBT VDD VSS refbuf_bias
xstage1 INP INN out1 VBT PDI VDD VSS refbuf_stage1
xstage2 out1 OUT VBP PDI VDD VSS refbuf_stage2

.ends refbuf_ota
