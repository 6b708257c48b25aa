* two nodes read as LECTOR outputs, one held and one falling at rate V/s
.param vdd = 3.0
.param tread = 11u
.param tdrift = 1u
.param rate = 0
VHIGH lv_probe_high 0 PWL(0 {vdd} 1u {vdd} {tread} {vdd-rate*(tread-1u)})
VLOW lv_probe_low 0 0
.options method=gear
.tran 100n {tread+100n}
.meas tran window_us param='1e6*tdrift'
.meas tran hi__nelo_probe_lc_1__a0__y        FIND par('1000*(vdd-v(lv_probe_high))')  AT={tread}
.meas tran hi_prior__nelo_probe_lc_1__a0__y  FIND par('1000*(vdd-v(lv_probe_high))')  AT={tread-tdrift}
.meas tran lo__nelo_probe_lc_1__a1__y        FIND par('1000*v(lv_probe_low)')         AT={tread}
.meas tran lo_prior__nelo_probe_lc_1__a1__y  FIND par('1000*v(lv_probe_low)')         AT={tread-tdrift}
.end
