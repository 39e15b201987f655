* ----------------------------------------------------------------------------
* settled_start.inc    Operating point guesses of the settled decks
* ----------------------------------------------------------------------------

* A deck that starts with both supplies up solves its operating point with
* the logic in reset. From ngspice's own first guess, or from nodesets on
* the trim shifters and the DAC bias lines alone, a few mismatch samples in
* each CI run failed every gmin and source stepping, with a singular matrix
* in the OV DAC's reference chain, and which samples failed moved with every
* change of the netlist. Every named net of the analog part therefore starts
* at the typical operating point (testbench notes, sections 11 and 12).
.include settled_nodes.inc
