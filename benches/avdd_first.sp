* avdd_first.sp    avdd up first, rail and power-on reset 20 us later

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* the level shifters wake with avdd while the logic is unpowered, so both
* sense switches must stay open and the vref pin must carry no current; the
* OV bias runs from the start, because ov_off's shifter wakes low
* Once armed, the rail crosses the OV window and the UV ramp as in the
* monitor testbench.
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  20u 0  22u {vcore}  40u {vcore}  41.5u 1.40  43.5u 1.40
+                           44.5u 1.365  74.5u 1.335  78.5u 1.095  108.5u 1.065)
Vpor       por_src   0  PWL(0 0  24u 0  24.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(high_b) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(c_ov4) v(c_ov3) v(c_ov2) v(c_ov1) v(c_ov0)
+    i(Vref_pin)

* ends 1 us after low trips on the UV ramp, as the monitor testbench
stop when v(low) > 0.6 when v(vcore) < 1.0951 when time > 78u
* the step may reach 50 ns, as in the monitor deck (testbench notes, section 12)
tran 5n 109.5u 0 50n
let trip_end = time[length(time) - 1] + 1u
let low_end = v(low)[length(time) - 1]
if trip_end < 109.5u and trip_end > 79u and low_end > 0.6
  delete all
  stop when time > $&trip_end
  resume
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata avdd_first.dat v(vcore) v(low) v(high_b) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(c_ov4) v(c_ov3) v(c_ov2) v(c_ov1) v(c_ov0)
+    i(Vref_pin)
.endc

.end
