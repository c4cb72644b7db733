# vbnc mirror out of saturation at ss_hot

At ss, 125 C and 1.62 V the vbnc diode (nfet_01v8, W = 0.42 um, L = 2 um) needs 1.41 V of gate voltage for 10 uA, because the narrow device runs deep in strong inversion and loses mobility with temperature. The PMOS copy that feeds it (M_pnc) is then left with 205 mV against a saturation voltage of 219 mV, and the branch carries 9.1 uA instead of 10 uA. At ss, -40 C the same device keeps 209 mV of margin. The sizes were left as they are, since a wider or shorter diode lowers vbnc and with it the drain voltage of the OTA's sinks, so the fix must be weighed against the sink and cascode margins of ota_core.

The diode was then widened to W = 0.6 um together with the vbpc diode (pfet_01v8_lvt, W = 1.8 um instead of 1.2 um), weighed against those margins in the openloop bench: the sinks, NMOS cascodes and PMOS cascodes all keep 70 mV or more at the four corners, and vbnc is lower at ss_hot, so M_pnc is back in saturation there.
