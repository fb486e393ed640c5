{{HEAD}}
* Model cards of every transistor of the cell as ngspice evaluates them.
* Inputs are ideal sources at the rails. The first operating point (all
* inputs low) is followed by BSIM4 instance (show) and model (showmod)
* parameters of each device; then every input vector is solved by `op`
* and the node voltages and each device's vth are echoed.
{{INPUTS}}
.control
set noaskquit
{{BODY}}
.endc
.end
