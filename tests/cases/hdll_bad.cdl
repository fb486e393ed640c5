* hdll_bad.cdl -- a CDL cell with a device kind docap::cdl does not know
* (hdll.test hdll-2.2: the translation must refuse it, naming the device)
.SUBCKT bad_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMX Y A VGND VNB nfet_05v0 m=1 w=0.65 l=0.5 mult=1
MMP Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
.ENDS bad_inv
