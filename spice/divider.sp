* ----------------------------------------------------------------------------
* divider.sp    5/9 and 4/9 rppd divider of the core rail
* ----------------------------------------------------------------------------

.subckt divider vcore avss tap_uv tap_ov

* units
* 111 kohm each, 1 Mohm in all. The width sets the ratio mismatch, which
* falls as 1/W at a fixed value. At 1 um the 4/9 ratio read 0.113 % at
* 3 sigma over 20 samples at the fast corner, over its 0.1 %, so 1.4 um is used.
XR1  avss   n1     avss rppd w=1.4u l=602u
XR2  n1     n2     avss rppd w=1.4u l=602u
XR3  n2     n3     avss rppd w=1.4u l=602u
XR4  n3     tap_ov avss rppd w=1.4u l=602u
XR5  tap_ov tap_uv avss rppd w=1.4u l=602u
XR6  tap_uv n6     avss rppd w=1.4u l=602u
XR7  n6     n7     avss rppd w=1.4u l=602u
XR8  n7     n8     avss rppd w=1.4u l=602u
XR9  n8     vcore  avss rppd w=1.4u l=602u

* end dummies
* Both ends on avss, so they carry no current. They give the end units the
* same neighbours as the inner ones.
XRD1 avss   avss   avss rppd w=1.4u l=602u
XRD2 avss   avss   avss rppd w=1.4u l=602u

* wire loads
XCW1 tap_uv avss cparasitic c=5f
XCW2 tap_ov avss cparasitic c=5f

.ends divider
