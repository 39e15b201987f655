divider design notes
====================

1. Ratio mismatch at 0.8 um width
---------------------------------

With 0.8 um wide units the kit mismatch model gives a unit sigma of about
0.11 %, which puts the 3 sigma ratio error at 0.100 %, exactly on the limit.
A 20-sample run at the typical corner gave 0.092 %. The units were widened to
1 um (430 um long for the same resistance), and the same run now gives a sigma
of 0.024 %, so 3 sigma is 0.072 %.

2. Second tap at 4/9
--------------------

The over-voltage channel takes its tap four units above avss, from the same
nine units, so both ratios share the end dummies and the unit width. The
relative error of a k/9 tap grows as sqrt((9 - k)/k), which is 1.12 times
larger at 4/9 than at 5/9. At 1 um the 20-sample run at every corner
(``signoff sim signoff/fustrim.toml divider --corner typ,slow,fast --samples
20``) gave 0.113 % at 3 sigma for 4/9 at the fast corner, over the 0.1 %
budget, where 5/9 gave 0.081 %. The sample estimate of 20 runs carries about
16 % of its own error, so the units were widened to 1.4 um (602 um long for
the same 111 kohm) rather than to the bare minimum. The same run now gives
0.077 % for 4/9 and 0.056 % for 5/9, both at the fast corner.
