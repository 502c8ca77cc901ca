* LEVEL SELECT
* k = 8 passes REFIN itself, and k = 7 to 4 the taps at k/8.
vselect8 select8 0 {k == 8 ? vdd : 0}
vselect7 select7 0 {k == 7 ? vdd : 0}
vselect6 select6 0 {k == 6 ? vdd : 0}
vselect5 select5 0 {k == 5 ? vdd : 0}
vselect4 select4 0 {k == 4 ? vdd : 0}
vfoot foot 0 {k < 8 ? vdd : 0}
xlevel refin inp select8 select7 select6 select5 select4 foot vdd_pin 0 refbuf_level
