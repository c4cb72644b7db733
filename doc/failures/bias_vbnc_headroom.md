# vbnc mirror out of saturation at ss_hot

At ss, 125 C and 1.62 V the vbnc diode (nfet_01v8, W = 0.42 um, L = 2 um) needs 1.41 V of gate voltage for 10 uA, because the narrow device runs deep in strong inversion and loses mobility with temperature. The PMOS copy that feeds it (M_pnc) is then left with 205 mV against a saturation voltage of 219 mV, and the branch carries 9.1 uA instead of 10 uA. At ss, -40 C the same device keeps 209 mV of margin. The sizes were left as they are, since a wider or shorter diode lowers vbnc and with it the drain voltage of the OTA's sinks, so the fix must be weighed against the sink and cascode margins of ota_core.
