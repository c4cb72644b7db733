# Device probes on the extracted core

The openloop bench read the saturation margins of the second stage through device vectors (@m.xota.xm_loada...) and wrote the device tables that benches/headroom.py judges. With the core's layout in the configurations, every bench simulates the extracted netlist, in which the devices are renumbered, so those vectors no longer exist and the bench would fail. The openloop bench now prints only node figures (gain, offset, output common mode, vctl). The headroom tables come from benches/headroom.sp, a copy of the open-loop circuit with coarser sweeps, run on the schematics at ss_cold and ss_hot by `make test` (tests/run_deck.sh with benches/headroom.py as its post script, 50 mV least headroom at mid swing).
