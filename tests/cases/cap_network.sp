Known capacitor network for tools/xtal.py: CA 12 pF XI-XS, CB 6 pF XS-0, 0.5 pF stray at XI
* CL = 0.5 + 12*6/(12+6) = 4.5 pF exactly.
Iinj 0 xi dc 0 ac 1
Ca xi xs 12p
Cb xs 0 6p
Cs xi 0 0.5p
* DC paths so the operating point exists; 1e15 ohm changes CL by far less than 1e-6.
Rx xi 0 1e15
Ry xs 0 1e15
.control
set num_threads=1
set wr_singlescale
ac lin 1 12.8e6 12.8e6
wrdata $outfile v(xi)
.endc
.end
