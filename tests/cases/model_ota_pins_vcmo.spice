* OTA that sets its own output common mode, pins continued on a second line
.SUBCKT sd2_ota2 inp inn outp outn ibias
+ p1 p1b p2 p2b vdd vss
R1 vdd vcmo 10k
R2 vcmo vss 10k
.ends
