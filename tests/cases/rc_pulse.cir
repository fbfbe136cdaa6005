RC low-pass with a 30 percent pulse train and a two-tone source
* ----------------------------------------------------------------------------
* rc_pulse.cir  generator of the real wrdata test inputs
* ----------------------------------------------------------------------------
* Made rc_tran.txt and rc_fft.txt with ngspice 45, run from this folder.

* 12.5 MHz pulse train
V1 in 0 PULSE(0 1 0 1n 1n 23n 80n)
R1 in out 1k
C1 out 0 10p

* second tone at -20 dBc
V2 tone mid SIN(0 1 12.5meg)
V3 mid 0 SIN(0 0.1 25meg)
R2 tone 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 635 ns at 5 ns gives 128 points holding exactly 8 periods. Note that ngspice
* labels bin k as k/635 ns, not k/640 ns, so the tones land at 12.6 and 25.2 MHz.
tran 5n 635n 0 2.5n
wrdata rc_tran.txt v(in) v(out)
linearize v(tone)
fft v(tone)
wrdata rc_fft.txt mag(v(tone))
.endc
.end
