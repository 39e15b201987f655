* ----------------------------------------------------------------------------
* divider.sp    5/9 and 4/9 rppd divider of the core rail
* ----------------------------------------------------------------------------

.subckt divider vcore avss tap_uv tap_ov

* units
* 111 kohm each, 1 Mohm in all. The width sets the ratio mismatch. At 0.8 um
* its 3 sigma on 5/9 sits right on 0.1 %, so 1 um is used (about 0.08 % on
* 5/9, and 0.097 % on 4/9, whose relative error is sqrt(5/4) times larger).
XR1  avss   n1     avss rppd w=1u l=430u
XR2  n1     n2     avss rppd w=1u l=430u
XR3  n2     n3     avss rppd w=1u l=430u
XR4  n3     tap_ov avss rppd w=1u l=430u
XR5  tap_ov tap_uv avss rppd w=1u l=430u
XR6  tap_uv n6     avss rppd w=1u l=430u
XR7  n6     n7     avss rppd w=1u l=430u
XR8  n7     n8     avss rppd w=1u l=430u
XR9  n8     vcore  avss rppd w=1u l=430u

* end dummies
* Both ends on avss, so they carry no current. They give the end units the
* same neighbours as the inner ones.
XRD1 avss   avss   avss rppd w=1u l=430u
XRD2 avss   avss   avss rppd w=1u l=430u

* wire loads
XCW1 tap_uv avss cparasitic c=5f
XCW2 tap_ov avss cparasitic c=5f

.ends divider
