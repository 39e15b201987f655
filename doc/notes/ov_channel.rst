OV channel design notes
=======================

1. Channel from the same cells
------------------------------

The OV channel instantiates the drawn comparator and trim DAC, RS, the sense
mux and the down shifter again on the divider's 4/9 tap, so both channels
share the divider, the bias diode, vref and the control lines sel_div,
sel_ref, search and hyst_en. bias_tree gives the OV channel its own DAC
reference copy (the same 2 uA / 4.25 chain as the UV channel) and its own
comparator bias line vbp_ov. While ov_off_h is high, an NMOS at the drain of
the copy opens, another pulls the OV DAC's reference to avss, a PMOS pass
device disconnects vbp_ov from ibias and a PMOS pulls it to avdd. The DAC's
own off_h input holds its sink gate line vgn at avss. The UV copy carries an
always-on NMOS of the same size at its drain, so both copies see the same
drain drop.

The supply testbench at the typical corner (``signoff sim
signoff/fustrim.toml supply --corner typ``, commit da355de, extracted
comparator and trim DAC) read 21.18 uA from avdd with both channels at code
16 and the rail between the thresholds, against the budget's 21.5 uA, and
13.40 uA with the OV channel off, against about 14.5 uA.

2. OV DAC sources after ov_off rises
------------------------------------

ov_off_h cuts the current into the OV DAC's PMOS diodes, but nothing pulls
their gate line vgp up: it rises only on the diodes' own weak-inversion
current into the gate capacitance of 43 PMOS units. In the supply testbench,
20 to 30 us after ov_off rose, vgp had reached 2.94 V (0.36 V under avdd),
33 nA flowed from refin_ov through the OV channel's RS, and the vref pin
carried -55 nA, against 0.9 nA with both channels running. The tail decays
over milliseconds. In the application ov_en is static, so the
channel is either running or has been off for far longer. The vref pin
current with ov_en low is therefore read at the operating point of the
monitor_ov_off testbench, with both supplies settled. A PMOS on vgp in the
trim DAC, driven by the complement of off_h, would end the tail at once. It
was left out because it changes the drawn cell for a current that exists
only after ov_en changes, and 55 nA through the 1 kohm reference source is
55 uV at vref, about 0.1 mV at the rail.

3. OV comparator with its bias cut
----------------------------------

With vbp_ov at avdd, the OV comparator's second-stage load and tail are
off, and out2 is held only by leakage. It sits high, so ok_ov_h is low and
the OV hysteresis gate steers its six units into refin_ov. high_b is then 1,
which the logic ignores while ov_en is low, and no static current flows in
the output inverter.
