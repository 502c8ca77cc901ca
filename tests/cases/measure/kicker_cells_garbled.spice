.subckt refbuf_kicker KICK PDI VBN VBC VBP VBT VDD VSS
Cw0 VBP VSS 12.5fish.2
.ends refbuf_kicker
