* docap {{TITLE}}
.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option scale={{SCALE}}
* supplies
{{SUPPLIES}}
* device under test
{{DUT}}
