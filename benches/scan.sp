ketrad whole-macro scan: inverted checkerboard, 100 ns hold, one strike into a '0' cell, reference row read last
.include $ROOT/benches/rig.spice
.include $ROOT/benches/rig_probes.spice

.param mode=0 invert=1 hold=10 t_reset=20n t_start=50n

* STRIKE
* Cell (9,4) holds '0' in the inverted checkerboard. LET 0.736 MeV cm2/mg at d_s = 1 um gives Q = 7.36 fC,
* tau = (4/pi^2) d_s^2 / D_a = 0.225 ns with D_a = 18 cm2/s. The strike lands 50 ns into the hold.
.param q_strike=7.36f tau_strike=0.225n t_strike=1.290u
Vstrike_mark strike_mark 0 PWL(0 0 {t_strike} 0 {t_strike + 1p} 1)
Bsubstrate vdd xarray.xr9c4.sn I=(q_strike/(0.5*tau_strike))*(exp(-max(time-t_strike,0)/tau_strike)-exp(-2*max(time-t_strike,0)/tau_strike))
Bdrain vdd xarray.xr9c4.sn I=(0.5*q_strike/(0.5*tau_strike))*(exp(-max(time-t_strike,0)/tau_strike)-exp(-2*max(time-t_strike,0)/tau_strike))

.options method=gear reltol=1e-4 interp
.control
set num_threads=1
tran 0.5n 1.95u uic
write scan.raw
rusage time
.endc
.end
