model transfer: thresholds of the model at one code, DC sweeps down and up
* ----------------------------------------------------------------------------
* transfer.sp    Model thresholds at a pinned code for the DAC record
* ----------------------------------------------------------------------------

.include @HEADER@
.include fustrim_model.sp
.include harness.inc

* ============================================================================
* Stimulus
* ============================================================================

* code and hysteresis pinned through the core buffers, divider connected,
* and the OV channel on at the same code
Vavdd      avdd_src  0  {vdd}
Vvcore     vcore_src 0  {vcore}
Rt0        c_uv0     @T0@    100
Rt1        c_uv1     @T1@    100
Rt2        c_uv2     @T2@    100
Rt3        c_uv3     @T3@    100
Rt4        c_uv4     @T4@    100
Ro0        c_ov0     @T0@    100
Ro1        c_ov1     @T1@    100
Ro2        c_ov2     @T2@    100
Ro3        c_ov3     @T3@    100
Ro4        c_ov4     @T4@    100
Rdiv       c_div     vcore   100
Rref_sel   c_ref     0       100
Rhyst      c_hyst    @HYST@  100
Rsearch    c_search  0       100
Rovoff     c_ovoff   0       100

.option rshunt=1e12

.control
pre_osdi @OSDI@
set num_threads=1
save v(vcore) v(low)
set wr_singlescale
set wr_vecnames
option numdgt=7
dc Vvcore 1.25 0.95 -20u
wrdata down.dat v(vcore) v(low)
dc Vvcore 0.95 1.25 20u
wrdata up.dat v(vcore) v(low)
.endc

.end
