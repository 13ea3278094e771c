# Design notes: failures met, their causes and fixes

Each entry names what was seen, where, and what was done. "Seen in" names the run.

## xo_core: gate-bias stack too tall (schematic, design deck at tt)
Seen: a replica of M1 on an lvt cascode diode on the VBN diode needed IREF to sit at 1.806 V, and the
reference current starved (12 uA in the low range). Fix: a self-cascoded reference (an lvt device
over an nfet, both gates at VBN), with the sink's lvt cascode gates also at VBN: IREF at 1.17 V and
XS = VBN = 0.58 V.

## xo_core: VBN too high with the first mirror diode (schematic, design deck at tt)
Seen: a diode of W/L 5 gave VBN = 0.63 V and took the sink's headroom. Fix: W/L 20, near weak
inversion (VBN = 0.59 V); the sink devices scaled to match (240/1 and 960/1).

## xo_core: low-range current over budget (open)
Seen: 82 uA from the supply in the low range against 70 uA; the sink mirrors about 15 times, not the
12 intended. Likely cause, not yet checked: VDS difference between the sink and its reference. Next:
MS1 about 190/1, MS2 about 770/1.

## Rn design deck: ngspice control-language traps (design deck)
Seen: `let k` collides with ngspice's constant k; `j*x` is not valid (j(x) is); a loop counter kept
in the op plot is not visible once `ac` switches plots. Fix taken in tools/xoac.py: the loop is
unrolled in the generated deck and the results are written with wrdata and read by tools/xtal.py.

## sustain_ac: 53 of 964 AC points in 30 minutes (open)
Seen: `signoff sim ... sustain_ac --corner tt` timed out at 30 minutes with 53 points written, while
other simulations loaded the machine. Cause not found yet (each point re-solves the operating point
after an `alter`; the search grid of 40 IREF scales starts at 1 % of IREF, where the circuit may be
hard to bias). The bench is not listed until it runs in time.

## cfg: log amplifier with a bare current-fed input (paper)
Seen in analysis: the OTA and the current-fed node are both integrators, so the phase margin is
about 0 degrees, and the device's gm moves 100 times over the current range. Fix planned: a resistor
from the node to the reference turns the node into a pole; its price is OTA offset over that
resistor as a current error, left to the trim.

## cfg: OTA current budget (paper)
Seen: ten copies of the shared 3 uA OTA would take about 30 of the generator's 35 uA. Fix:
ip/cfg_ota.sp, about 0.75 uA each, with one shared bias diode. Not simulated yet.

## cfg: class-B split at the V-to-I node (paper)
Seen: with VTS at 0.25 V the pfet follower's gate would have to go below VSS. Fix planned: copy the
current to a node held at VREF and split it there with low-threshold followers.

## cfg: constant floor on I+ and I- (paper, open)
A floor If added to each half leaves 3·If·x·|x| in the cube, about 1.5 % of the cube at full scale,
which no trim removes; kept to about 4 nA (0.75 %) and left to the trim search to judge.

## ota: input pair starved at ss with a 0.8 V common mode (schematic, build/dev/ota_ac.sp at ss)
Seen: with standard pfet_01v8 inputs at 1.62 V, -40 C, |VGS| plus the tail's headroom passed the
supply; the tail starved (2.3 uA) and the unity-gain frequency fell to 3.5 kHz. Fix: pfet_01v8_lvt
input pair, W/L 10/1, deep in weak inversion: 76 dB and about 0.9 MHz up to 0.9 V common mode
(measured with the earlier Rz of l = 20).

## ota: phase margin at ff with 2 pF (schematic, build/dev/ota_ac.sp at ff)
Seen: Rz of about 65 kohm (1.6/gm2) gave 56 degrees; the second pole sits near 3 MHz since gm2 is
about 40 uS at 1.5 uA. Fix: Rz about 128 kohm (3/gm2), a left-half-plane zero near p2: 61 degrees.
Figures with the final Rz, unity-gain buffer, 2 pF, 0.5 V common mode: tt 74.4 dB, 0.89 MHz,
66.5 deg, 2.98 uA; ss 74.5 dB, 0.92 MHz, 71.9 deg; ff 73.8 dB, 0.91 MHz, 60.6 deg (design deck, not a
signed bench; input range not rerun with the final Rz; mismatch offset not run).
