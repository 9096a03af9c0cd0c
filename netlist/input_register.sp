.subckt input_register CK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20
+ D21 D22 D23 D24 D25 D26 D27 D28 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18
+ Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 VDD VSS

* CLOCK DRIVER
* CK lags CKB by the small first stage, so for a moment around each edge both pass gates
* of a flop conduct through one device. The flop's input inverter covers that window.
xckb1 CK clock_b VDD VSS inv_4
xckb2 CK clock_b VDD VSS inv_4
xckn CK clock_n VDD VSS inv_4
xck1 clock_n clock VDD VSS inv_4
xck2 clock_n clock VDD VSS inv_4

* CLOCK WIRES
* About 150 um a line across the register at 0.2 fF/um.
cck clock VSS 30f
cckb clock_b VSS 30f

* FLOPS
xflop0 D0 clock clock_b Q0 VDD VSS flop
xflop1 D1 clock clock_b Q1 VDD VSS flop
xflop2 D2 clock clock_b Q2 VDD VSS flop
xflop3 D3 clock clock_b Q3 VDD VSS flop
xflop4 D4 clock clock_b Q4 VDD VSS flop
xflop5 D5 clock clock_b Q5 VDD VSS flop
xflop6 D6 clock clock_b Q6 VDD VSS flop
xflop7 D7 clock clock_b Q7 VDD VSS flop
xflop8 D8 clock clock_b Q8 VDD VSS flop
xflop9 D9 clock clock_b Q9 VDD VSS flop
xflop10 D10 clock clock_b Q10 VDD VSS flop
xflop11 D11 clock clock_b Q11 VDD VSS flop
xflop12 D12 clock clock_b Q12 VDD VSS flop
xflop13 D13 clock clock_b Q13 VDD VSS flop
xflop14 D14 clock clock_b Q14 VDD VSS flop
xflop15 D15 clock clock_b Q15 VDD VSS flop
xflop16 D16 clock clock_b Q16 VDD VSS flop
xflop17 D17 clock clock_b Q17 VDD VSS flop
xflop18 D18 clock clock_b Q18 VDD VSS flop
xflop19 D19 clock clock_b Q19 VDD VSS flop
xflop20 D20 clock clock_b Q20 VDD VSS flop
xflop21 D21 clock clock_b Q21 VDD VSS flop
xflop22 D22 clock clock_b Q22 VDD VSS flop
xflop23 D23 clock clock_b Q23 VDD VSS flop
xflop24 D24 clock clock_b Q24 VDD VSS flop
xflop25 D25 clock clock_b Q25 VDD VSS flop
xflop26 D26 clock clock_b Q26 VDD VSS flop
xflop27 D27 clock clock_b Q27 VDD VSS flop
xflop28 D28 clock clock_b Q28 VDD VSS flop
.ends input_register
