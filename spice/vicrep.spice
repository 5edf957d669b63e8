* macro top: registers, control, decoder, array, replica core, output latches and power gating
.include column.spice
.include array.spice
.include decoder.spice
.include ../build/sequencer/sequencer.spice

.subckt vicrep CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2
+ Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD RDY IADJ1 IADJ2 IADJ3 IADJ4 VDD VSS

* local clock: the pin drives one gate, and the registers and the cycle flop share its output
xclkbuf CLK clkl vvdd VSS clkbuf
cw_clk_pin CLK VSS 2f

* input registers on the local clock with the cycle flop, which takes CEN itself
xreg_a0 A0 clkl vvdd a0q a0qn vvdd VSS dff
xreg_a1 A1 clkl vvdd a1q a1qn vvdd VSS dff
xreg_a2 A2 clkl vvdd a2q a2qn vvdd VSS dff
xreg_a3 A3 clkl vvdd a3q a3qn vvdd VSS dff
xreg_wen WEN clkl vvdd wenq wenqn vvdd VSS dff
xreg_d0 D0 clkl vvdd data0 datan0 vvdd VSS dff
xreg_d1 D1 clkl vvdd data1 datan1 vvdd VSS dff
xreg_d2 D2 clkl vvdd data2 datan2 vvdd VSS dff
xreg_d3 D3 clkl vvdd data3 datan3 vvdd VSS dff
xreg_d4 D4 clkl vvdd data4 datan4 vvdd VSS dff
xreg_d5 D5 clkl vvdd data5 datan5 vvdd VSS dff
xreg_d6 D6 clkl vvdd data6 datan6 vvdd VSS dff
xreg_d7 D7 clkl vvdd data7 datan7 vvdd VSS dff
xreg_d8 D8 clkl vvdd data8 datan8 vvdd VSS dff
xreg_d9 D9 clkl vvdd data9 datan9 vvdd VSS dff
xreg_d10 D10 clkl vvdd data10 datan10 vvdd VSS dff
xreg_d11 D11 clkl vvdd data11 datan11 vvdd VSS dff
xreg_d12 D12 clkl vvdd data12 datan12 vvdd VSS dff
xreg_d13 D13 clkl vvdd data13 datan13 vvdd VSS dff
xreg_d14 D14 clkl vvdd data14 datan14 vvdd VSS dff
xreg_d15 D15 clkl vvdd data15 datan15 vvdd VSS dff
cw_clk clkl VSS 20f

* control and decode
xctrl clkl CEN wenq RDY iso sae_raw wlcopy pre_n wloff wloff_replica we sae busy iso_fb vvdd VSS ctrl
xdec a0q a1q a2q a3q wloff wloff_replica iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 wlsum wlcopy vvdd VSS decoder

* array and replica core
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we sae data0 data1
+ data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 out0 out1
+ out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 outb0 outb1 outb2 outb3
+ outb4 outb5 outb6 outb7 outb8 outb9 outb10 outb11 outb12 outb13 outb14 outb15 vvdd VDD VSS array
xrcore wlsum IADJ1 IADJ2 IADJ3 IADJ4 pre_n sae_raw vvdd VDD VSS rcore
* SAE_RAW run from the replica core to the control block
csae_raw sae_raw VSS 3f

* output latches on the always-on rail
xdout0 out0 outb0 iso Q0 VDD VSS dout
xdout1 out1 outb1 iso Q1 VDD VSS dout
xdout2 out2 outb2 iso Q2 VDD VSS dout
xdout3 out3 outb3 iso Q3 VDD VSS dout
xdout4 out4 outb4 iso Q4 VDD VSS dout
xdout5 out5 outb5 iso Q5 VDD VSS dout
xdout6 out6 outb6 iso Q6 VDD VSS dout
xdout7 out7 outb7 iso Q7 VDD VSS dout
xdout8 out8 outb8 iso Q8 VDD VSS dout
xdout9 out9 outb9 iso Q9 VDD VSS dout
xdout10 out10 outb10 iso Q10 VDD VSS dout
xdout11 out11 outb11 iso Q11 VDD VSS dout
xdout12 out12 outb12 iso Q12 VDD VSS dout
xdout13 out13 outb13 iso Q13 VDD VSS dout
xdout14 out14 outb14 iso Q14 VDD VSS dout
xdout15 out15 outb15 iso Q15 VDD VSS dout

* power gating
xheader VDD vvdd sleep VSS header
xpgood vvdd PD pgood VDD VSS pgood
xseq PD pgood iso_fb sleep iso RDY VDD VSS sequencer
.ends vicrep
