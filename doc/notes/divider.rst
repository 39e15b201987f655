divider design notes
====================

1. Ratio mismatch at 0.8 um width
---------------------------------

With 0.8 um wide units the kit mismatch model gives a unit sigma of about
0.11 %, which puts the 3 sigma ratio error at 0.100 %, exactly on the limit.
A 20-sample run at the typical corner gave 0.092 %. The units were widened to
1 um (430 um long for the same resistance), and the same run now gives a sigma
of 0.024 %, so 3 sigma is 0.072 %.
