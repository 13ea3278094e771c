* cfg: compensation generator of vanxo
.subckt cfg VTS VREF VCTRL
+ TRIM_OFS0 TRIM_OFS1 TRIM_OFS2 TRIM_OFS3 TRIM_OFS4 TRIM_OFS5 TRIM_OFS6 TRIM_OFS7 TRIM_OFS8
+ TRIM_LIN0 TRIM_LIN1 TRIM_LIN2 TRIM_LIN3 TRIM_LIN4 TRIM_LIN5 TRIM_LIN6 TRIM_LIN7 TRIM_LIN8 TRIM_LIN9
+ TRIM_CUB0 TRIM_CUB1 TRIM_CUB2 TRIM_CUB3 TRIM_CUB4 TRIM_CUB5 TRIM_CUB6
+ TRIM_T00 TRIM_T01 TRIM_T02 TRIM_T03 TRIM_T04 TRIM_T05 TRIM_T06
+ IB_CFG0 IB_CFG1 VDD VSS

* Arrays of m units carry mult = m: the kit's mismatch goes as 1/sqrt(l w mult), so an array's
* random mismatch averages over its units as in a common-centroid layout; m alone gave each array
* one unit's draw.

* ---- bias
* OTA tails and loads: 1 uA diode (the bias block sinks it)
XMB0 IB_CFG0 IB_CFG0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: VDD - ~1.0 V, so that each cascoded leg keeps about the VSD of its diode
XMB1 IB_CFG1 IB_CFG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- reference current: VREF across 12 unit resistors
* Iref = VREF/(12 Ru) = 200 nA with Ru = 250 kohm; string taps 0.70 V (TOP), 0.60 V (REFTAP),
* 0.35 V (VSUM: the drain level of every array and the virtual grounds)
XAR  VREF REFTAP GR IB_CFG0 VDD VSS cfg_ota nst=1 cs=50
* nfet follower drives the string, so the loop is a unity buffer
XMRF PREF GR TOP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference diode: 8 pfet units at 25 nA each
XMPR PREF PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* string: 14 unit resistors (res_high_po 0.35 x 250 um, ~250 kohm)
XRS14 TOP STR13 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS13 STR13 REFTAP VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS12 REFTAP STR11 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS11 STR11 STR10 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS10 STR10 STR9 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS9 STR9 STR8 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS8 STR8 VSUM VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS7 VSUM STR6 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS6 STR6 STR5 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS5 STR5 STR4 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS4 STR4 STR3 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS3 STR3 STR2 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS2 STR2 STR1 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRS1 STR1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=250

* ---- pfet legs of Iref, each cascoded from IB_CFG1 (constant VSD over the supply)
* Iu: 2 units, 50 nA
* The cube goes as 1/Iu^2: at 25 nA its fixed 32 exp units were already more cube than the bench
* crystal needs, TRIM_CUB sat at 0, and one unit moved -40 C by about 1 ppm (R9).
XPU1 IUC PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2 IUC PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes at L = 8, same W/L: at L = 4 their DIBL let each leg's VSD follow VDD
XPUC LOGU IB_CFG1 IUC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet DAC reference: 1 unit, 25 nA into 14 nfet units (1.79 nA each)
XPN  INC PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPNC NREF IB_CFG1 INC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VCTRL base: 5 units, 125 nA out of the summing node (VCTRL 0.225 V at OFS code 0)
XPB  IBC PREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBC SUM IB_CFG1 IBC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* T0 DAC reference: 10 nfet units (17.9 nA) from 50 pfet units (0.358 nA each); standard Vt,
* as low-Vt units leak 0.5 nA each at VSG = 0 at ff, 85 C. At 1.79 nA the 1 pS junction
* conductance (the simulator's gmin) of the nfets on TREF, which moves with VDD, set the PSRR
XNT  TNC NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode from TOP holds TNC near NREF's VDS: unequal VDS read VT0 37 mV low
* L = 4: with L = 1 its DIBL moved TNC 0.1 mV per 20 mV of VDD
XNTC TREF TOP TNC VSS sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMPT TREF TREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m=50 mult=50 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- V-to-I: N1 held at TOP (0.70 V); Rx = 16 Ru from VTS
* VT0 = 0.70 V - Rx (1 + T0 code) 0.358 nA: 0.699 V down to 0.516 V in 1.43 mV steps
* The range holds the sensor's mismatch offset and the crystals' inflection; 0.71 mV steps over
* 91 mV left two of five samples at the code's end. The bench crystal trims near 0.64 V.
* Cc 10 pF: at full scale the followers make this a unity loop, with the battery on GN
XA1  TOP N1 GN IB_CFG0 VDD VSS cfg_ota nst=1 cs=71
XRX16 VTS RX15 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX15 RX15 RX14 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX14 RX14 RX13 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX13 RX13 RX12 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX12 RX12 RX11 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX11 RX11 RX10 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX10 RX10 RX9 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX9 RX9 RX8 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX8 RX8 RX7 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX7 RX7 RX6 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX6 RX6 RX5 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX5 RX5 RX4 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX4 RX4 RX3 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX3 RX3 RX2 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX2 RX2 RX1 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRX1 RX1 N1 VSS sky130_fd_pr__res_high_po_0p35 l=250
* T0 DAC: one base unit, so that the cascode never runs dry, then 7 bits, summed at T0D and
* cascoded into N1
XT0B T0D TREF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0L0 T0D TREF TRIM_T00 VDD VSS cfg_dacleg_p mu=1
XT0L1 T0D TREF TRIM_T01 VDD VSS cfg_dacleg_p mu=2
XT0L2 T0D TREF TRIM_T02 VDD VSS cfg_dacleg_p mu=4
XT0L3 T0D TREF TRIM_T03 VDD VSS cfg_dacleg_p mu=8
XT0L4 T0D TREF TRIM_T04 VDD VSS cfg_dacleg_p mu=16
XT0L5 T0D TREF TRIM_T05 VDD VSS cfg_dacleg_p mu=32
XT0L6 T0D TREF TRIM_T06 VDD VSS cfg_dacleg_p mu=64
XT0C N1 IB_CFG1 T0D VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* class-AB split: followers Mn (sources I-) and Mp (sinks I+) at N1
XMN  PDN GN N1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mp W/L 32: at ss, -40 C a W/L of 2 sank only 23 nA with its gate at VSS
XMP  LOGP GP N1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* battery GN to GP at 1.79 nA; Mbn 7x Mn, Mbp 0.9x Mp, so I+ I- = (0.7 nA)^2 (1.4 % of 50 nA)
XMBN GN GN BX VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMBP GP GP BX VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XNB  GP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* I- turned: low-Vt pfet diode and a cascoded leg into the I- log device
XMPD PDN PDN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL PLC PDN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC LOGN IB_CFG1 PLC VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- log devices: 16 units for I+ and I-, 14 for Iu, diode connected
* units in weak inversion: I+- <= 3.1 nA per unit, Iu 3.57 nA per unit
XLP  LOGP LOGP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN  LOGN LOGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Iu's log device: 14 units at 3.57 nA each, still weak inversion; the cube follows Iu's density
XLU  LOGU LOGU VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Iu log buffered: the summers' resistors draw current. nst = 4: at nst = 1 they took half
* of stage 2, and the offset moved 0.7 uV per 20 mV of VDD
* li = 3, wl = 4 here and in the summers: each offset reaches the exponential gates two or three
* times, and at the unit OTA's size one cube half was 0.34 to 2.5 times the other over 10
* mismatch samples (0.60 to 1.24 at this size; doc/design-notes.md)
XBU  LOGU LOGUB LOGUB IB_CFG0 VDD VSS cfg_ota nst=4 cs=50 li=3 wl=4

* ---- summers: 3 VG(I+-) - 2 VG(Iu), resistors 2 Ru and 4 Ru; Cc 10 pF for up to 7 pF of exp gates
XSP  LOGP SPM EXPP IB_CFG0 VDD VSS cfg_ota nst=1 cs=71 li=3 wl=4
XRSP1 LOGUB SPM1 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSP2 SPM1 SPM VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSP3 SPM SPM3 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSP4 SPM3 SPM4 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSP5 SPM4 SPM5 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSP6 SPM5 EXPP VSS sky130_fd_pr__res_high_po_0p35 l=250
XSN  LOGN SNM EXPN IB_CFG0 VDD VSS cfg_ota nst=1 cs=71 li=3 wl=4
XRSN1 LOGUB SNM1 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSN2 SNM1 SNM VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSN3 SNM SNM3 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSN4 SNM3 SNM4 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSN5 SNM4 SNM5 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRSN6 SNM5 EXPN VSS sky130_fd_pr__res_high_po_0p35 l=250

* ---- exp arrays: K3 in (32 + CUB code) units; I+ side into SUM, I- side into SUMQ (turned)
XEPB SUM  EXPP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XENB SUMQ EXPN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEP0 SUM  EXPP TRIM_CUB0 VDD VSS cfg_dacleg_n mu=1
XEP1 SUM  EXPP TRIM_CUB1 VDD VSS cfg_dacleg_n mu=2
XEP2 SUM  EXPP TRIM_CUB2 VDD VSS cfg_dacleg_n mu=4
XEP3 SUM  EXPP TRIM_CUB3 VDD VSS cfg_dacleg_n mu=8
XEP4 SUM  EXPP TRIM_CUB4 VDD VSS cfg_dacleg_n mu=16
XEP5 SUM  EXPP TRIM_CUB5 VDD VSS cfg_dacleg_n mu=32
XEP6 SUM  EXPP TRIM_CUB6 VDD VSS cfg_dacleg_n mu=64
XEN0 SUMQ EXPN TRIM_CUB0 VDD VSS cfg_dacleg_n mu=1
XEN1 SUMQ EXPN TRIM_CUB1 VDD VSS cfg_dacleg_n mu=2
XEN2 SUMQ EXPN TRIM_CUB2 VDD VSS cfg_dacleg_n mu=4
XEN3 SUMQ EXPN TRIM_CUB3 VDD VSS cfg_dacleg_n mu=8
XEN4 SUMQ EXPN TRIM_CUB4 VDD VSS cfg_dacleg_n mu=16
XEN5 SUMQ EXPN TRIM_CUB5 VDD VSS cfg_dacleg_n mu=32
XEN6 SUMQ EXPN TRIM_CUB6 VDD VSS cfg_dacleg_n mu=64

* ---- linear arrays: LIN8..0 units on each log device, LIN9 steers the sign
XLLP0 LINP LOGP TRIM_LIN0 VDD VSS cfg_dacleg_n mu=1
XLLP1 LINP LOGP TRIM_LIN1 VDD VSS cfg_dacleg_n mu=2
XLLP2 LINP LOGP TRIM_LIN2 VDD VSS cfg_dacleg_n mu=4
XLLP3 LINP LOGP TRIM_LIN3 VDD VSS cfg_dacleg_n mu=8
XLLP4 LINP LOGP TRIM_LIN4 VDD VSS cfg_dacleg_n mu=16
XLLP5 LINP LOGP TRIM_LIN5 VDD VSS cfg_dacleg_n mu=32
XLLP6 LINP LOGP TRIM_LIN6 VDD VSS cfg_dacleg_n mu=64
XLLP7 LINP LOGP TRIM_LIN7 VDD VSS cfg_dacleg_n mu=128
XLLP8 LINP LOGP TRIM_LIN8 VDD VSS cfg_dacleg_n mu=256
XLLN0 LINN LOGN TRIM_LIN0 VDD VSS cfg_dacleg_n mu=1
XLLN1 LINN LOGN TRIM_LIN1 VDD VSS cfg_dacleg_n mu=2
XLLN2 LINN LOGN TRIM_LIN2 VDD VSS cfg_dacleg_n mu=4
XLLN3 LINN LOGN TRIM_LIN3 VDD VSS cfg_dacleg_n mu=8
XLLN4 LINN LOGN TRIM_LIN4 VDD VSS cfg_dacleg_n mu=16
XLLN5 LINN LOGN TRIM_LIN5 VDD VSS cfg_dacleg_n mu=32
XLLN6 LINN LOGN TRIM_LIN6 VDD VSS cfg_dacleg_n mu=64
XLLN7 LINN LOGN TRIM_LIN7 VDD VSS cfg_dacleg_n mu=128
XLLN8 LINN LOGN TRIM_LIN8 VDD VSS cfg_dacleg_n mu=256
* sign steering: LIN9 = 0 sends I+ legs to SUM and I- legs to SUMQ; carries up to 1.6 uA
XSGI LIN9B TRIM_LIN9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSGJ LIN9B TRIM_LIN9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSW1 LINP LIN9B SUM  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW2 LINP TRIM_LIN9 SUMQ VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW3 LINN LIN9B SUMQ VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW4 LINN TRIM_LIN9 SUM  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- offset DAC: 9 bits of 1.79 nA units out of SUM (VCTRL up 1.79 mV a code)
XOF0 SUM NREF TRIM_OFS0 VDD VSS cfg_dacleg_n mu=1
XOF1 SUM NREF TRIM_OFS1 VDD VSS cfg_dacleg_n mu=2
XOF2 SUM NREF TRIM_OFS2 VDD VSS cfg_dacleg_n mu=4
XOF3 SUM NREF TRIM_OFS3 VDD VSS cfg_dacleg_n mu=8
XOF4 SUM NREF TRIM_OFS4 VDD VSS cfg_dacleg_n mu=16
XOF5 SUM NREF TRIM_OFS5 VDD VSS cfg_dacleg_n mu=32
XOF6 SUM NREF TRIM_OFS6 VDD VSS cfg_dacleg_n mu=64
XOF7 SUM NREF TRIM_OFS7 VDD VSS cfg_dacleg_n mu=128
XOF8 SUM NREF TRIM_OFS8 VDD VSS cfg_dacleg_n mu=256

* ---- current turn: SUMQ held at VSUM, Rq = Rq2 = Ru
XINV VSUM SUMQ QOUT IB_CFG0 VDD VSS cfg_ota nst=4 cs=50
XRQ1 QOUT SUMQ VSS sky130_fd_pr__res_high_po_0p35 l=250
XRQ2 QOUT SUM VSS sky130_fd_pr__res_high_po_0p35 l=250

* ---- output transimpedance: VCTRL = VSUM + Rf (current out of SUM), Rf = 4 Ru
XTIA VSUM SUM VCTRL IB_CFG0 VDD VSS cfg_ota nst=4 cs=71
XRF1 VCTRL RF1 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRF2 RF1 RF2 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRF3 RF2 RF3 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRF4 RF3 SUM VSS sky130_fd_pr__res_high_po_0p35 l=250
* feedback pole: Rf with the summing node's array capacitance
XCF  VCTRL SUM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cfg
