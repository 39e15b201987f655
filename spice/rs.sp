* ----------------------------------------------------------------------------
* rs.sp    Series reference resistor to the comparator
* ----------------------------------------------------------------------------

.subckt rs vref refin avss

* 14.8 kohm. w=2u as RB, so the ratio RS/RB that sets the trim step holds over corners
XRS vref refin avss rppd w=2u l=114.3u

.ends rs
