* docap {{TITLE}}
* A clocked design as one transistor-level netlist for its power: every
* instance on supplies of its own (VPWR and VPB sources per instance, so
* that each instance's power is measured apart), the clock a square wave
* of the kit's normalized driver ramps, the reset released before the
* first clock edge, the other inputs held, the output ports loaded as in
* OpenSTA.
.lib "{{MODEL_LIB}}" {{SECTION}}
{{INCLUDES}}
.temp {{TEMP}}
.option scale={{SCALE}}
* supplies
{{SUPPLIES}}
* the design ({{DESIGN}})
{{INSTANCES}}
* inputs
{{INPUTS}}
* loads
{{LOADS}}
.control
set noaskquit
* One transient over a warm-up period and the measured ones: each
* instance's supply energy over the measured periods, then each net's
* transitions (crossings of Vdd/2) and its voltage's integral there.
{{BODY}}
.endc
.end
