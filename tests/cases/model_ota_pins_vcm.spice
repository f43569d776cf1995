* OTA with an output common-mode pin
.subckt sd2_ota inp inn outp outn vcm ibias p1 p1b p2 p2b vdd vss
R1 outp vcm 1k
.ends
