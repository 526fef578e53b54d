closed loop
.include TOP
.include CELLS
vref_src ref_src 0 pulse(0 1.71 1.0e-09 2.000e-10 2.000e-10 5.912e-09 1.222494e-08)
.control
set num_threads=1
tran 2p 100n 0 7.8p
wrdata loop_run.txt v(ref_pfd) v(fb_pfd) v(vctrl)
.endc
.end
