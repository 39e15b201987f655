* ----------------------------------------------------------------------------
* collapse_tolerance.inc    Tolerance of the decks whose rail resets the logic
* ----------------------------------------------------------------------------

* In the collapse decks the rail falls through core_ok's level and resets
* the logic. Under the whole-circuit settings (reltol 1e-4, trtol 1) ngspice
* then backed a step up behind the logic, which Icarus cannot follow ("time
* reversal in Icarus Shim VPI" in the collapse and collapse_both decks), and
* under reltol 1e-3 with trtol 1 too. These decks keep the former settings:
* reltol 1e-3 here, and xtrtol=7 in each deck's control section, under which
* they ran through at every corner (testbench notes, section 3).
.option reltol=1e-3
