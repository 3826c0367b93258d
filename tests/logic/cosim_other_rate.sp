lunaquad_control through d_cosim, fb at 90 MHz
.include cosim_manual.inc

vfb fb 0 pulse(0 {vdd_lv} 0.2n 50p 50p 5.5n 11.111n)

.control
set num_threads=1
tran 20p 3u
meas tran locked_max max v(locked) from=0 to=3u
print locked_max
.endc
.end
