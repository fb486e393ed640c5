* docap {{TITLE}}
* A design as one transistor-level netlist for its power: every instance
* on supplies of its own (VPWR and VPB sources per instance, so that each
* instance's power is measured apart), the toggling input driven by the
* kit's normalized driver waveform at a fixed frequency, the other inputs
* at constant levels, the output port loaded as in OpenSTA.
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
* Transient over whole periods of the toggling input: each instance's
* supply energy over the periods after the first, echoed; then the
* static state (the toggling input held low) by an operating point.
{{BODY}}
.endc
.end
