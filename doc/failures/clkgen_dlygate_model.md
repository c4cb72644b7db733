# dlygate4sd3_1 does not simulate at ss, -40 C

A transient with sky130_fd_sc_hd__dlygate4sd3_1 at ss, -40 C aborted with a BSIM4 parameter fatal error (Pclm and Dsub negative) in the bin of its pfet_01v8_hvt. The cell would have made a shorter non-overlap chain, but a delay element that cannot be simulated at a corner cannot be signed off there. The delays are now an inv_1 driving a cap_mim_m3_1 capacitor, which simulates at every corner (see the note on simulation cost).
