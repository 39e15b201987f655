* ----------------------------------------------------------------------------
* supply_check.sp    avdd and vcore presence detectors
* ----------------------------------------------------------------------------

.subckt supply_check avdd avss vbp vref vcore avdd_ok_h core_ok

* ============================================================================
* avdd divider
* ============================================================================

* The unit (w=0.5u l=400u) is about 206 kohm, and the 4.4 Mohm string draws
* 0.75 uA at 3.3 V. supply_tap sits at 0.227 of avdd (0.218 with the
* hysteresis segment shorted) and core_ref at 0.241.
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
XRtop16   top15      core_ref   avss  rppd w=0.5u l=500u  ; sets core_ref, a vcore trip of 0.24 avdd
XRmid     core_ref   supply_tap avss  rppd w=0.5u l=120u  ; core_ref 1.4 % of avdd above supply_tap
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

* ============================================================================
* vcore comparator
* ============================================================================

XMtail_c  tail_c     vbp        avdd   avdd  sg13_hv_pmos w=2u   l=32u   ; 1/8 of the vbp unit, 0.25 uA
XMref_c   diode_c    core_ref   tail_c avdd  sg13_hv_pmos w=4u   l=2u    ; 8 um2, offset of a few mV
XMcore_c  out1_c     vcore      tail_c avdd  sg13_hv_pmos w=4u   l=2u    ; matches XMref_c
XMdiode_c diode_c    diode_c    avss   avss  sg13_hv_nmos w=2u   l=4u    ; 8 um2 mirror
XMmirr_c  out1_c     diode_c    avss   avss  sg13_hv_nmos w=2u   l=4u    ; matches XMdiode_c

* hysteresis
* While core_ok is high, a half-size mirror copy also pulls on out1_c, so
* vcore must fall further before out1_c rises.
XMhyst_c  hyst_c     diode_c    avss   avss  sg13_hv_nmos w=1u   l=4u    ; half of XMmirr_c, 20 to 30 mV at vcore
XMsw_c    out1_c     core_ok    hyst_c avss  sg13_hv_nmos w=2u   l=0.5u  ; only vcore of gate drive

* core-domain output
* out1_c swings from ground to well above vcore, so this inverter draws
* nothing from vcore in either state, and core_ok follows vcore while avdd is
* absent.
XMcorep   core_ok    out1_c     vcore  vcore sg13_hv_pmos w=2u   l=0.5u  ; only vcore of gate drive
XMcoren   core_ok    out1_c     avss   avss  sg13_hv_nmos w=1u   l=0.5u  ; full gate drive from out1_c

* ============================================================================
* Estimated wire loads
* ============================================================================

XCW_tap   supply_tap avss cparasitic c=5f
XCW_ref   core_ref   avss cparasitic c=5f
XCW_out1a out1_a     avss cparasitic c=3f
XCW_okb   ok_b_h     avss cparasitic c=3f
XCW_ok    avdd_ok_h  avss cparasitic c=10f
XCW_out1c out1_c     avss cparasitic c=3f
XCW_core  core_ok    avss cparasitic c=10f

.ends supply_check
