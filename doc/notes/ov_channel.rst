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

ov_off_h cuts the current into the OV DAC's PMOS diodes, and the DAC's own
off_h input turns on XPOFF, a PMOS from avdd to the gate line vgp of its 43
PMOS units. vgp reaches avdd within 0.2 us, so the sources stop feeding refin
and vref at once. Before XPOFF was drawn, vgp rose only on the diodes' own
weak-inversion current into the gate capacitance, and the tail lasted
milliseconds.

The table below compares the supply testbench 20 to 30 us after ov_off rose.
The earlier figures are those that this section recorded in commit 1901275,
from the same testbench at the typical corner. The commit of that run was
not recorded. The new ones come from ``signoff sim
signoff/fustrim.toml supply --corner typ --samples 0 -j 1`` on commit
5c60603, on the extracted comparator and trim DAC with their parallel
fingers merged and every other block as its schematic, whose
ivref_ov_off_na is the vref figure. The RS current and vgp
were read from an ngspice rerun of the same run folder, with a 0 V source in
series with each RS and the trace averaged over the same window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before XPOFF
     - With XPOFF
   * - vgp under avdd
     - 0.36 V
     - under 1 mV
   * - Current through the OV channel's RS
     - 33 nA
     - 0.007 nA
   * - vref pin current
     - −55 nA
     - 0.14 nA
   * - vref pin current, both channels running
     - 0.9 nA
     - 0.93 nA

The vref pin still carries a short transient as the OV channel's sinks and
its bias copy switch off. It averages −102 nA over the first 2 us after
ov_off rises and stays under 1 nA in magnitude from 6.4 us on. The static
vref pin current with ov_en low is read in the monitor_ov_off testbench,
which gave −2.24 nA at the typical corner on commit 5c60603 against the
limit of 10 nA.

3. OV comparator with its bias cut
----------------------------------

With vbp_ov at avdd, the OV comparator's second-stage load and tail are
off, and out2 is held only by leakage. It sits high, so ok_ov_h is low and
the OV hysteresis gate steers its six units into refin_ov. high_b is then 1,
which the logic ignores while ov_en is low, and no static current flows in
the output inverter.
