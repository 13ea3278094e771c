Known negative-resistance network for tools/xtal.py: -300 ohm in series with 5 pF, 0.5 pF stray
Iinj 0 xi dc 0 ac 1
Rn xi m -300
Cn m 0 5p
Cs xi 0 0.5p
.control
set num_threads=1
set wr_singlescale
ac lin 1 12.8e6 12.8e6
wrdata $outfile v(xi)
.endc
.end
