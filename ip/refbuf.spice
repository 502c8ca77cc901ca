.subckt refbuf REFIN REFOUT IBIAS PD CLK READY VDD VSS

* INN is tied to REFOUT, so the OTA runs in unity gain.
xota REFIN REFOUT REFOUT IBIAS PD pdi vbn vbp VDD VSS refbuf_ota
xkicker kick pdi vbn IBIAS vbp VDD VSS refbuf_kicker
xseq CLK pdi kick READY VDD VSS refbuf_seq

.ends refbuf
