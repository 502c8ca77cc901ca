.subckt refbuf_ota INP INN OUT IBIAS PD PDI VBN VBP VDD VSS

xbias IBIAS PD PDI pdb VBN VBP vbt VDD VSS refbuf_bias
xstage1 INP INN out1 vbt PDI VDD VSS refbuf_stage1
xstage2 out1 OUT VBP PDI VDD VSS refbuf_stage2

.ends refbuf_ota
