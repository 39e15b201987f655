* ----------------------------------------------------------------------------
* supply_check.sp    avdd and vcore presence detectors
* ----------------------------------------------------------------------------

.subckt supply_check avdd avss vbp vref vcore avdd_ok_h core_ok

* ============================================================================
* avdd divider
* ============================================================================

* The unit (w=0.5u l=400u) is about 206 kohm, and the 4.4 Mohm string draws
* 0.75 uA at 3.3 V. supply_tap sits at 0.227 of avdd, or 0.218 with the
* hysteresis segment shorted.
XRtop1    avdd       top1       avss  rppd w=0.5u l=400u  ; unit
XRtop2    top1       top2       avss  rppd w=0.5u l=400u
XRtop3    top2       top3       avss  rppd w=0.5u l=400u
XRtop4    top3       top4       avss  rppd w=0.5u l=400u
XRtop5    top4       top5       avss  rppd w=0.5u l=400u
XRtop6    top5       top6       avss  rppd w=0.5u l=400u
XRtop7    top6       top7       avss  rppd w=0.5u l=400u
XRtop8    top7       top8       avss  rppd w=0.5u l=400u
XRtop9    top8       top9       avss  rppd w=0.5u l=400u
XRtop10   top9       top10      avss  rppd w=0.5u l=400u
XRtop11   top10      top11      avss  rppd w=0.5u l=400u
XRtop12   top11      top12      avss  rppd w=0.5u l=400u
XRtop13   top12      top13      avss  rppd w=0.5u l=400u
XRtop14   top13      top14      avss  rppd w=0.5u l=400u
XRtop15   top14      top15      avss  rppd w=0.5u l=400u
XRtop16   top15      top16      avss  rppd w=0.5u l=500u  ; sets the rising avdd trip near 2.75 V
XRtop17   top16      supply_tap avss  rppd w=0.5u l=120u
XRbot1    supply_tap bot1       avss  rppd w=0.5u l=400u  ; unit
XRbot2    bot1       bot2       avss  rppd w=0.5u l=400u
XRbot3    bot2       bot3       avss  rppd w=0.5u l=400u
XRbot4    bot3       bot4       avss  rppd w=0.5u l=400u
XRbot5    bot4       hyst       avss  rppd w=0.5u l=250u  ; sets the falling avdd trip near 2.65 V
XRhyst    hyst       avss       avss  rppd w=0.5u l=90u   ; 46 kohm, about 100 mV of hysteresis at avdd

* hysteresis switch
* It is on while avdd is low, so the first trip on a ramp is the rising one.
XMhyst    hyst       ok_b_h     avss  avss  sg13_hv_nmos w=1u   l=0.5u  ; 2 kohm on, 4 % of XRhyst

* ============================================================================
* avdd comparator
* ============================================================================

XMtail_a  tail_a     vbp        avdd   avdd  sg13_hv_pmos w=2u   l=32u   ; 1/8 of the vbp unit, 0.25 uA
XMref_a   out1_a     vref       tail_a avdd  sg13_hv_pmos w=4u   l=2u    ; 8 um2, offset of a few mV
XMtap_a   diode_a    supply_tap tail_a avdd  sg13_hv_pmos w=4u   l=2u    ; matches XMref_a
XMdiode_a diode_a    diode_a    avss   avss  sg13_hv_nmos w=2u   l=4u    ; 8 um2 mirror
XMmirr_a  out1_a     diode_a    avss   avss  sg13_hv_nmos w=2u   l=4u    ; matches XMdiode_a

* second stage and output
* Every node that a vbp device pulls up means that avdd is low, because vbp
* sits at ground until the bias diode conducts. Below about 0.7 V of avdd the
* nodes follow their coupling capacitance, and the vcore edge lifts
* avdd_ok_h by up to 0.18 V through the down shifter's pull-up. XMbleed, on
* the reference that is valid before avdd, pulls it back to ground, so XMhold
* latches ok_b_h to avdd from the first tenths of a volt. XMamp_a overpowers
* XMhold when out1_a rises, and the hysteresis switch makes that regenerative.
XMload_a  ok_b_h     vbp        avdd   avdd  sg13_hv_pmos w=2u   l=32u   ; 1/8 of the vbp unit, 0.25 uA
XMhold    ok_b_h     avdd_ok_h  avdd   avdd  sg13_hv_pmos w=1u   l=4u    ; 4 times the load at low avdd
XMamp_a   ok_b_h     out1_a     avss   avss  sg13_hv_nmos w=2u   l=0.5u  ; far stronger than XMhold at full drive
XMoutp    avdd_ok_h  ok_b_h     avdd   avdd  sg13_hv_pmos w=1u   l=0.5u  ; drives one NAND input
XMoutn    avdd_ok_h  ok_b_h     avss   avss  sg13_hv_nmos w=1u   l=0.5u  ; drives one NAND input
XMbleed   avdd_ok_h  vref       avss   avss  sg13_hv_nmos w=0.5u l=10u   ; 0.4 to 50 nA over the corners

* The pull-ups of ok_b_h stay sub-threshold until avdd passes about 1 V. On
* an avdd edge of 0.3 V/us ok_b_h lagged far enough for XMoutp to raise
* avdd_ok_h to avdd. The MIM capacitor, about four times the node's
* capacitance to ground, makes ok_b_h follow avdd edges from the start.
XCfollow  ok_b_h     avdd       cap_cmim w=5u l=5u                        ; about 38 fF

* ============================================================================
* vcore divider
* ============================================================================

* The trip comes from vref, because a fraction of avdd moves with the supply.
* It sits above the rail at which the level shifters are sure to flip and
* below the lower limit of the falling threshold. The 2 Mohm string puts
* core_tap at 0.594 of vcore, or 0.581 while out1_c reports the rail low and
* XMseg shorts the bottom segment.
XRcore1   vcore      core1      avss  rppd w=0.5u l=400u  ; unit
XRcore2   core1      core2      avss  rppd w=0.5u l=400u
XRcore3   core2      core3      avss  rppd w=0.5u l=400u
XRcore4   core3      core_tap   avss  rppd w=0.5u l=400u
XRcore5   core_tap   core5      avss  rppd w=0.5u l=400u
XRcore6   core5      core6      avss  rppd w=0.5u l=400u
XRcore7   core6      core7      avss  rppd w=0.5u l=400u
XRcore8   core7      core8      avss  rppd w=0.5u l=400u
XRcore9   core8      core9      avss  rppd w=0.5u l=400u
XRcore10  core9      seg        avss  rppd w=0.5u l=221u  ; sets the rising trip near 1.03 V
XRseg     seg        avss       avss  rppd w=0.5u l=120u  ; 62 kohm, about 23 mV of hysteresis at vcore before the ramp lag
XMseg     seg        out1_c     avss  avss  sg13_hv_nmos w=1u   l=0.5u  ; 2 kohm on, 3 % of XRseg

* ============================================================================
* vcore comparator
* ============================================================================

XMtail_c  tail_c     vbp        avdd   avdd  sg13_hv_pmos w=2u   l=32u   ; 1/8 of the vbp unit, 0.25 uA
XMref_c   diode_c    vref       tail_c avdd  sg13_hv_pmos w=8u   l=4u    ; 32 um2, offset is 1.6 times larger at vcore
XMcore_c  out1_c     core_tap   tail_c avdd  sg13_hv_pmos w=8u   l=4u    ; matches XMref_c
XMdiode_c diode_c    diode_c    avss   avss  sg13_hv_nmos w=4u   l=8u    ; 32 um2 mirror
XMmirr_c  out1_c     diode_c    avss   avss  sg13_hv_nmos w=4u   l=8u    ; matches XMdiode_c

* ============================================================================
* Core-domain output
* ============================================================================

* core_ok is the rail comparator AND avdd_ok_h. Both gates sit on vcore and
* take their inputs at avdd levels, so neither draws current in a settled
* state. While avdd is absent, avdd_ok_h and out1_c rest near ground and
* avdd_bad follows vcore, which holds core_ok low.
XMbadp    avdd_bad   avdd_ok_h  vcore  vcore sg13_hv_pmos w=0.5u l=0.5u  ; smallest gate, it couples the vcore edge into avdd_ok_h
XMbadn    avdd_bad   avdd_ok_h  avss   avss  sg13_hv_nmos w=0.5u l=0.5u  ; full gate drive from avdd_ok_h

XMnorp1   nor_mid    avdd_bad   vcore  vcore sg13_hv_pmos w=1u   l=0.5u  ; series pair, only vcore of gate drive
XMnorp2   core_ok    out1_c     nor_mid vcore sg13_hv_pmos w=1u   l=0.5u  ; series pair, only vcore of gate drive
XMnorn1   core_ok    out1_c     avss   avss  sg13_hv_nmos w=1u   l=0.5u  ; full gate drive from out1_c
XMnorn2   core_ok    avdd_bad   avss   avss  sg13_hv_nmos w=2u   l=0.5u  ; outweighs the pull-ups at low vcore

* ============================================================================
* Estimated wire loads
* ============================================================================

XCW_tap   supply_tap avss cparasitic c=5f
XCW_ctap  core_tap   avss cparasitic c=5f
XCW_out1a out1_a     avss cparasitic c=3f
XCW_okb   ok_b_h     avss cparasitic c=3f
XCW_ok    avdd_ok_h  avss cparasitic c=10f
XCW_out1c out1_c     avss cparasitic c=3f
XCW_bad   avdd_bad   avss cparasitic c=3f
XCW_core  core_ok    avss cparasitic c=10f

.ends supply_check
