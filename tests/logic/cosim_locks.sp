lunaquad_control through d_cosim, fb at the reference rate
.include cosim_manual.inc

vfb fb 0 pulse(0 {vdd_lv} 0.2n 50p 50p 4.95n 10n)

.control
set num_threads=1
tran 20p 1u
meas tran release when v(rst)=0.6 rise=1
meas tran rise when v(locked)=0.6 rise=1
meas tran codes_pd max v(pd) from=200n to=1u
meas tran codes_preset max v(preset0) from=200n to=1u
meas tran codes_mod2 min v(mod2) from=200n to=1u
meas tran codes_band min v(band0) from=200n to=1u
let lock_cycles = (rise - release) / 10n
print lock_cycles
.endc
.end
