level_shifter testbench
* ----------------------------------------------------------------------------
* level_shifter.sp    Shifter power-up, flip, leakage and hold bench
* ----------------------------------------------------------------------------

.include ../spice/level_shifter.sp

.param vtest = 1.0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* avdd rises first with vcore at 0. The DAC loads get their own copy of avdd
* so that the shifter's current is measured alone.
Vavdd avdd  0 PWL(0 0 10u {vdd})
Vload aload 0 PWL(0 0 10u {vdd})
Vsink asink 0 PWL(0 0 10u 0.6)

* core rail collapses twice for 10 us, once in each state
Vcore vcore 0 PWL(0 0 12u 0 13u {vtest}
+ 20u {vtest} 20.1u 0 30.1u 0 30.2u {vtest}
+ 40u {vtest} 40.1u 0 50.1u 0 50.2u {vtest})

* logic level ahead of the buffers, follows the rail while high
Vdata data 0 PWL(0 0 15u 0 15.001u {vtest}
+ 20u {vtest} 20.1u 0 30.1u 0 30.2u {vtest}
+ 35u {vtest} 35.001u 0)
Rdata data data_r 1k

* ----------------------------------------------------------------------------
* Shifter A: 16 DAC switch gates on each output
* ----------------------------------------------------------------------------
XBA in_a data_r vcore 0 sg13g2_buf_1
XA  vcore avdd 0 in_a outh_a outbh_a level_shifter
XCWA1 outh_a  0 cparasitic c=10f
XCWA2 outbh_a 0 cparasitic c=10f

XLA1  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA2  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA3  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA4  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA5  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA6  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA7  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA8  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA9  asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA10 asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA11 asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA12 asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA13 asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA14 asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA15 asink outh_a aload aload sg13_hv_pmos w=1u l=1u
XLA16 asink outh_a aload aload sg13_hv_pmos w=1u l=1u

XLB1  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB2  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB3  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB4  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB5  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB6  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB7  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB8  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB9  asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB10 asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB11 asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB12 asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB13 asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB14 asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB15 asink outbh_a aload aload sg13_hv_pmos w=1u l=1u
XLB16 asink outbh_a aload aload sg13_hv_pmos w=1u l=1u

* ----------------------------------------------------------------------------
* Shifter B: gates on out_h only
* ----------------------------------------------------------------------------
* The PMOS gates couple out_h towards avdd during the ramp with nothing to
* balance them on out_b_h, the hardest case for the power-up skew.
Rdata_b data data_rb 1k
XBB in_b data_rb vcore 0 sg13g2_buf_1
XB  vcore avdd 0 in_b outh_b outbh_b level_shifter
XCWB1 outh_b  0 cparasitic c=10f
XCWB2 outbh_b 0 cparasitic c=10f

XLC1  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC2  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC3  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC4  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC5  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC6  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC7  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC8  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC9  asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC10 asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC11 asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC12 asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC13 asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC14 asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC15 asink outh_b aload aload sg13_hv_pmos w=1u l=1u
XLC16 asink outh_b aload aload sg13_hv_pmos w=1u l=1u

.option method=gear reltol=1e-4
.save v(avdd) v(vcore) v(in_a) v(outh_a) v(outh_b) v(outbh_b) i(Vavdd)

.control
set num_threads=1
tran 1n 54u 0 20n

meas tran vdd find v(avdd) at=19u

* power-up, worst of both shifters
meas tran pu_a find v(outh_a) at=11.9u
meas tran pu_b find v(outh_b) at=11.9u
if pu_a gt pu_b
  let powerup = pu_a
else
  let powerup = pu_b
end
echo "powerup_out_v = $&powerup"

* flips at 1.0 V core
let half = vdd / 2
meas tran vlogic find v(vcore) at=19u
let inhalf = vlogic / 2
meas tran hi_a find v(outh_a) at=19u
meas tran lo_a find v(outh_a) at=39u
let flipped = (hi_a gt 0.9 * vdd) & (lo_a lt 0.1 * vdd)
echo "flips = $&flipped"

* delays from the buffer output
if flipped
  meas tran t_rise trig v(in_a) val=inhalf td=14u rise=1 targ v(outh_a) val=half td=14u rise=1
  meas tran t_fall trig v(in_a) val=inhalf td=34u fall=1 targ v(outh_a) val=half td=34u fall=1
  let delay = t_rise * 1e9
  if t_fall gt t_rise
    let delay = t_fall * 1e9
  end
  echo "delay_ns = $&delay"
end

* settled avdd current in both states
meas tran i_high avg i(Vavdd) from=18u to=19.9u
meas tran i_low  avg i(Vavdd) from=38u to=39.9u
let static = 1e9 * abs(i_high)
if abs(i_low) gt abs(i_high)
  let static = 1e9 * abs(i_low)
end
echo "static_na = $&static"

* state kept through both rail collapses
meas tran hold_hi_in  find v(outh_a) at=29.9u
meas tran hold_hi_out find v(outh_a) at=33u
meas tran hold_lo_in  find v(outh_a) at=49.9u
meas tran hold_lo_out find v(outh_a) at=53u
let held = flipped & (hold_hi_in gt 0.9 * vdd) & (hold_hi_out gt 0.9 * vdd)
let held = held & (hold_lo_in lt 0.1 * vdd) & (hold_lo_out lt 0.1 * vdd)
echo "hold_ok = $&held"
.endc

.end
