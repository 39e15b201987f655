* ----------------------------------------------------------------------------
* comparator.sp    PMOS-input two-stage comparator with hysteresis gate
* ----------------------------------------------------------------------------

.subckt comparator avdd avss vbp sense refin hyst_en_b_h ok_h hyst_h hyst_b_h

* ============================================================================
* First stage
* ============================================================================

* tail
XMtail    tail   vbp    avdd   avdd  sg13_hv_pmos w=2u   l=4u       ; vbp unit, 2 uA

* input pair
* The bulks sit on avdd. The body effect lifts the tail node, which keeps the
* pair saturated above the mirror diode at the slow corner.
XMsense   diode  sense  tail   avdd  sg13_hv_pmos w=30u  l=1u ng=6  ; 30 um2 for 1.2 mV offset, weak inversion for gm
XMrefin   out1   refin  tail   avdd  sg13_hv_pmos w=30u  l=1u ng=6  ; matches XMsense

* mirror load
XMdiode   diode  diode  avss   avss  sg13_hv_nmos w=3u   l=12u      ; strong inversion keeps gm a quarter of the pair's, 36 um2
XMmirror  out1   diode  avss   avss  sg13_hv_nmos w=3u   l=12u      ; matches XMdiode

* swing clamps
* The weak diode on out1 carries about 80 nA at the trip point, which sets the
* first-stage gain and a systematic offset of about 5 mV that the
* calibration removes. Below the trip the same current pulls out1 back up.
* XMfloor conducts only when out1 falls about 0.7 V under the mirror diode.
XMclamp   out1   out1   avss   avss  sg13_hv_nmos w=0.3u l=4u       ; about 80 nA at the trip, sets first-stage gain
XMfloor   diode  diode  out1   avss  sg13_hv_nmos w=4u   l=0.5u     ; low-side clamp, only 0.15 V of gate drive at the trip

* ============================================================================
* Second stage and output
* ============================================================================

XMload    out2   vbp    avdd   avdd  sg13_hv_pmos w=2u   l=4u       ; vbp unit, 2 uA
* The gate-drain overlap of XMamp, multiplied by the second-stage gain, is the
* capacitance that the input pair integrates on near the trip. Keep it narrow.
XMamp     out2   out1   avss   avss  sg13_hv_nmos w=2u   l=1u       ; narrow for a small Miller capacitance

XMokp     ok_h   out2   avdd   avdd  sg13_hv_pmos w=1u   l=0.5u     ; light load on out2
XMokn     ok_h   out2   avss   avss  sg13_hv_nmos w=1u   l=0.5u     ; light load on out2

* ============================================================================
* Hysteresis gate
* ============================================================================

* hyst_h = NOR(ok_h, hyst_en_b_h)
XMnorp1   nor_mid ok_h        avdd    avdd  sg13_hv_pmos w=2u l=0.5u  ; series pair, drives the hysteresis switch gate
XMnorp2   hyst_h  hyst_en_b_h nor_mid avdd  sg13_hv_pmos w=2u l=0.5u  ; series pair, drives the hysteresis switch gate
XMnorn1   hyst_h  ok_h        avss    avss  sg13_hv_nmos w=1u l=0.5u  ; drives a hysteresis switch gate
XMnorn2   hyst_h  hyst_en_b_h avss    avss  sg13_hv_nmos w=1u l=0.5u  ; drives a hysteresis switch gate

XMhbp     hyst_b_h hyst_h     avdd    avdd  sg13_hv_pmos w=2u l=0.5u  ; drives a hysteresis switch gate
XMhbn     hyst_b_h hyst_h     avss    avss  sg13_hv_nmos w=1u l=0.5u  ; drives a hysteresis switch gate

.ends comparator
