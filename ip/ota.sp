* ota: general-purpose two-stage Miller OTA for vanxo (ts_ptat, cfg).
* Ports: INP INN OUT IB VDD VSS. IB: the bias block sinks 1 uA from this pin.
* Stage 1: pfet pair (input CM 0 V to ~0.8 V at 1.62 V), nfet mirror load.
* Stage 2: nfet common source, pfet current-source load; Miller Cc with nulling Rz.
* Currents: 1 uA (IB diode) + 0.5 uA (tail) + 1.5 uA (stage 2) = 3 uA.
* UGF ~ gm1/(2*pi*Cc): gm1 ~ 0.25u/(n*UT) ~ 7 uS, Cc ~ 0.9 pF -> ~0.9 MHz (simulated);
* p2 ~ gm2/CL: gm2 ~ 1.5u/(n*UT) ~ 40 uS at 2 pF -> ~3.2 MHz; Rz ~ 3/gm2 puts a LHP zero
* near p2, so PM >= 60 deg at 2 pF as a buffer. Measured (build/dev/ota_ac.sp, CM 0.5 V, 2 pF):
* 74 dB, 0.89-0.92 MHz, PM 66/72/61 deg at tt/ss/ff, 2.95-2.99 uA.
.subckt ota INP INN OUT IB VDD VSS
* bias diode: 1 uA, L=4 for output resistance of the mirrored legs, W=4 keeps |VGS| ~ 0.6 V
XMB  IB   IB   VDD  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 0.5 uA, half the diode's W/L, same L so the ratio holds
XMT  TAIL IB   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: 0.25 uA each, low-Vt pfet: the standard pfet's |VGS| starved the tail at
* ss, 1.62 V, -40 C with CM 0.8 V; W/L = 10/1 keeps them deep in weak inversion; area 10 um^2
XM1  D1   INN  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2  O1   INP  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nfet mirror load: W/L = 1/2, long enough for gain, small so the O1 node stays light
XM3  D1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  O1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2: 1.5 uA = 6 x the load's 0.25 uA at the same VGS (no systematic offset), W = 6 x 1
XM6  OUT  O1   VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* stage 2 load: 1.5 uA = 1.5 x the diode, W = 6 at L = 4
XM7  OUT  IB   VDD  VDD sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Miller compensation: Cc ~ 0.9 pF (MIM 21 x 21 um); Rz = 40 um of 0p35 poly ~ 128 kohm ~ 3/gm2
XCC  OUT  NZ   sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XRZ  NZ   O1   VSS  sky130_fd_pr__res_high_po_0p35 l=40
.ends ota
