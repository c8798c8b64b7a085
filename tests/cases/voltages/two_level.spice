* test case for the device-voltage scan: the cell amp, two levels of subcircuits over kit devices

* second level: a pair and a diode-fed load
.subckt leaf_pair DA DB GA GB TAIL B
XA DA GA TAIL B sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ m=2
XB DB GB TAIL B sky130_fd_pr__nfet_01v8 w = 1 l = 0.5 m = 2 ; spaces around =
.ends leaf_pair

.subckt leaf_load D1 D2 S
XP1 D1 MID S S sky130_fd_pr__pfet_01v8 w=2 l=0.5
XP2 D2 MID S S sky130_fd_pr__pfet_01v8 w=2 l=0.5
XPD MID MID S S sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends leaf_load

* first level: the stage, whose tail net is its own
.subckt stage IN1 IN2 O1 O2 VDD VSS
XPAIR O1 O2 IN1 IN2 TAIL VSS leaf_pair
XLOAD O1 O2 VDD leaf_load
XT TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends stage

.subckt amp INP INN OUTP OUTN VDD VSS
XS1 INP INN OUTP OUTN VDD VSS stage
XC1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 OUTN 0 sky130_fd_pr__cap_mim_m3_1
+ w=10 l=10
.ends amp
