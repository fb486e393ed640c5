{{HEAD}}
* Independent check of a sequential cell's power tables (not the decks
* that made them): the cell is clocked by a train of {{CYCLES}} cycles of
* {{PERIOD}} s with a data pattern (the kit's driver waveform at one slew),
* one output loaded, and the charge the supplies at Vdd deliver is
* integrated over each half cycle (from just before each clock edge to
* just before the next). The prologue loads a known state and is not
* counted.
{{INPUTS}}
* outputs: the checked output's load, 1 aF on the others
{{LOADS}}
{{OPTIONS}}
.control
set noaskquit
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
let dpc_is = {{SUPPLY}}
{{BODY}}
.endc
.end
