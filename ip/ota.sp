* ota: two-stage Miller OTA
.subckt ota INP INN OUT IB VDD VSS
* bias diode: 1 uA, L=4 for output resistance of the mirrored legs, W=4 keeps |VGS| ~ 0.6 V
XMB  IB   IB   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 0.5 uA, half the diode's W/L, same L so the ratio holds
XMT  TAIL IB   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: 0.25 uA each, low-Vt pfet: the standard pfet's |VGS| starved the tail at
* ss, 1.62 V, -40 C with CM 0.8 V; W/L = 10 keeps them deep in weak inversion
* 1210 um^2 each: the sensor multiplies this pair's offset by 8, and the low-Vt pfet
* mismatches most in the kit (10.9 mV um); the gate capacitance costs phase margin (Cc below)
XM1  D1   INN  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=11 ad=31.9 as=31.9 pd=220.58 ps=220.58
XM2  O1   INP  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=11 ad=31.9 as=31.9 pd=220.58 ps=220.58
* nfet mirror load: W/L = 2, 242 um^2 each; its mismatch enters through gm3/gm1 (~1.2)
* It stays in weak inversion: a strong-inversion load (2/20) halved gm3 but let O1 drift
* from D1 with temperature, and the pair's DIBL turned that into 1.7 C of nonlinearity at ff.
XM3  D1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=22 l=11 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM4  O1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=22 l=11 ad=6.38 as=6.38 pd=44.58 ps=44.58
* stage 2: 1.5 uA = 6 x the load's 0.25 uA at the same VGS (no systematic offset), W = 6 x 22
XM6  OUT  O1   VSS  VSS sky130_fd_pr__nfet_01v8 w=132 l=11 ad=38.28 as=38.28 pd=264.58 ps=264.58
* stage 2 load: 1.5 uA = 1.5 x the diode, W = 6 at L = 4
XM7  OUT  IB   VDD  VDD sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Miller compensation: Cc ~ 3.4 pF (MIM 40 x 40 um); Rz: 40 um of 0p35 poly, ~40 kohm
* Cc sets the loop's unity gain near 30 kHz, below the pole of the pair's gate at D2.
XCC  OUT  NZ   sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XRZ  NZ   O1   VSS  sky130_fd_pr__res_high_po_0p35 l=40
.ends ota
