Passive crystal decay: the bench crystal alone, pre-charged, trapezoidal at T/200 (R4)
* The loop L1, C1, R1 with C0 and the 0.5 pF stray in series decays as exp(-R1 t/(2 L1)).
.include $xtal
.param r1x = 50
Xc xi 0 xtal_pre r1={r1x} vpre=100
Xs xi 0 xtal_stray
Rdc xi 0 1e12
.options method=trap
.control
set num_threads=1
tran 0.390625n 23.4375u 0 0.390625n
meas tran a1 pp v(xi) from=1.5625u to=3.125u
meas tran a2 pp v(xi) from=21.875u to=23.4375u
let rate = ln(a1/a2)/(22.65625u - 2.34375u)
echo "rate = $&rate"
.endc
.end
