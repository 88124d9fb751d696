* rectifier array and bank
.include rectifier.spice
.include bank.spice

.subckt core VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 S VBP VBN VCP VCN VPU VNU T1 TG1 G4 GF4 T6 TG6 G6 GF6 C1 C2 C3 C4 C5 C6

* The fold loops of xr1 and xr6 and the rectifier loops of xr4 and xr6 are closed one level up,
* where a loop bench can cut them.

* rectifiers
xr1 VDD VSS IN1 G1 G1 T1 TG1 D1 C1 VBC VNU VNC VBP VBN rectifier copies=1
xr2 VDD VSS IN2 G2 G2 T2 T2 D2 C2 VBC VNU VNC VBP VBN rectifier copies=1
xr3 VDD VSS IN3 G3 G3 T3 T3 D3 C3 VBC VNU VNC VBP VBN rectifier copies=1
xr4 VDD VSS IN4 G4 GF4 T4 T4 D4 C4 VBC VNU VNC VBP VBN rectifier copies=1
xr5 VDD VSS IN5 G5 G5 T5 T5 D5 C5 VBC VNU VNC VBP VBN rectifier copies=4
xr6 VDD VSS IN6 G6 GF6 T6 TG6 D6 C6 VBC VNU VNC VBP VBN rectifier copies=4

* weights, breakpoints and floor
xbank VDD VSS S D1 D2 D3 D4 D5 D6 IN1 IN2 IN3 IN4 IN5 IN6 VBC VNU VNC VPU VCP C1 C2 C3 C4 C5 C6 bank

.ends core
