* docap {{TITLE}}: DC transfer curve, input swept rail to rail
.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option scale={{SCALE}}
* supplies
{{SUPPLIES}}
* device under test, its input driven by VIN, its output unloaded
{{DUT}}
VIN {{IN}} 0 0
.control
set noaskquit
dc VIN 0 {{VDD}} {{STEP}}
let docap_vout = v({{OUT}})
echo DOCAP vout $&docap_vout
.endc
.end
