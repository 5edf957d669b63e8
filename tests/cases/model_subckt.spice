* a core with its inner bitline, a second cell, and a port list that runs over two lines
.subckt core WLSUM PRE_N SAE_RAW
+ VDD VSS
xpre dbl PRE_N VDD precharge
xdrv dbl WLSUM VSS driver
xtrip SAE_RAW dbl VDD VSS inverter
cw dbl VSS 15.5f
.ends core

.subckt other A B
r1 A B 1k
.ends
