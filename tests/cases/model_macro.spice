* a macro with three registers on two lines, a control block and a column subcircuit
.subckt top CLK D0 D1
+ A0 Q VDD VSS
xreg_d0 D0 CLK VDD d0q d0qn VDD VSS dff
xreg_d1 D1 CLK VDD d1q
+ d1qn VDD VSS dff
xreg_a0 A0 CLK VDD a0q a0qn VDD VSS dff
xctrl CLK busy VDD VSS ctrl
cw CLK VSS 20f
.ends top

.subckt array WL BL VDD VSS
x0 WL BL VDD VSS column
x1 WL BL VDD VSS column
.ends array
