model calibration: RTL and model calibrate, then the rail falls through the trip
* ----------------------------------------------------------------------------
* calibrate.sp    Calibration of the model at one comparator offset
* ----------------------------------------------------------------------------

.include @HEADER@
.include fustrim_model.sp
.include whole.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* Supplies up first and power-on reset released at 4 us, as in the monitor
* testbench. The rail then falls at 1 mV/us through 8 mV either side of the
* trip that the model's own equations give for this offset.
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore}  @HOLD@ {vcore}  @APPROACH@ @TOP@  @STOP@ @BOTTOM@)
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore})

* The transistor testbenches need reltol 1e-4 for the avdd detector's
* regenerative decision. The model has no such node, and 1e-3 moved the
* trip by 0.02 mV at 0.6 of the run time.
.option reltol=1e-3

.control
pre_osdi @OSDI@
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0)
tran 5n @STOP@ 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata monitor.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0)
.endc

.end
