* avdd_first.sp    avdd up first, rail and power-on reset 20 us later

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* the level shifters wake with avdd while the logic is unpowered, so both
* sense switches must stay open and the vref pin must carry no current
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  20u 0  22u {vcore}  40u {vcore}  44u 1.095  74u 1.065)
Vpor       por_src   0  PWL(0 0  24u 0  24.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail) i(Vref_pin)
tran 5n 75u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata avdd_first.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail) i(Vref_pin)
.endc

.end
