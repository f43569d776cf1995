* OTA with a pin the model bench does not drive
.subckt sd2_ota inp inn outp outn vcm ibias itrim p1 p1b p2 p2b vdd vss
R1 outp vcm 1k
.ends
