{{HEAD}}
* Saturation current under body bias: a lone instance of each distinct
* device (model, w, l) of the cell with |Vgs| = |Vds| = Vdd, its source
* on its rail and its bulk on the biased well supply (VNB = {{VNB}} V,
* VPB = {{VPB}} V, see the supplies above). The drain current, the
* device's vth and gds at that point are echoed; then the model's vbm
* (BSIM4: the body bias the Vth calculation is bounded by) as ngspice
* reads it from the kit's cards. The cell instance has its inputs low.
{{INPUTS}}
{{DEVICES}}
.control
set noaskquit
op
{{BODY}}
.endc
.end
