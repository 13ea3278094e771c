* cfg_ota: low-power two-stage OTA of the compensation generator
.subckt cfg_ota INP INN OUT VBP VDD VSS nst=1 cs=50 li=1 wl=1
* 0.75 uA each with nst=1: ten OTAs share cfg's budget; VBP is cfg's 1 uA pfet diode
* input resistor: stab_gen opens it to break the loop (DC and signal see a wire)
XRIN INN  INNG VSS sky130_fd_pr__res_high_po_0p35 l=1
* tail: 0.25 uA, a quarter of the 1 uA diode's W/L; L = 8 halves the offset's supply shift
XMT  TAIL VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: 0.125 uA each, low-Vt, weak inversion; L = 2 for the first stage's gain: at L = 1
* the offset moved 5 uV per 20 mV of supply, which the cube amplifies 33 times (PSRR 51 dB)
* pair and load li and wl times as wide and long in the summers and the Iu buffer, whose offsets
* set the cube; the same W/L keeps each stage's headroom
XM1  D1   INNG TAIL VDD sky130_fd_pr__pfet_01v8_lvt w={10*li} l={2*li} ad={2.9*li} as={2.9*li} pd={20*li+0.58} ps={20*li+0.58}
XM2  O1   INP  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w={10*li} l={2*li} ad={2.9*li} as={2.9*li} pd={20*li+0.58} ps={20*li+0.58}
* nfet mirror load: W/L = 1/2, long for gain, small so O1 stays light
XM3  D1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 w={wl} l={2*wl} ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
XM4  O1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 w={wl} l={2*wl} ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
* stage 2: 0.5 uA x nst = 4 x nst the load's 0.125 uA at the same VGS (no systematic offset)
XM6  OUT  O1   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m={nst} ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 2 load: 0.5 uA x nst, half the diode's W at L=4
XM7  OUT  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=4 m={nst} ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller Cc (MIM cs x cs um); Rz ~ 70 kohm ~ 1/gm6 at 0.5 uA moves the RHP zero out
XCC  OUT  NZ   sky130_fd_pr__cap_mim_m3_1 w={cs} l={cs}
XRZ  NZ   O1   VSS  sky130_fd_pr__res_high_po_0p35 l=60
.ends cfg_ota
