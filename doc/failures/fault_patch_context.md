# Fault patch broken by a schematic edit

The first clean-clone CI after the schematic took the drawn finger counts failed in the fault check: tests/faults/tail_mirror.patch carries the neighbouring lines of M_tail as context, and those lines (M_srca and M_ncasa) had changed from nf=8 and nf=2 to nf=4 and nf=8, so patch refused the hunk and signoff reported the fault as an error, not as caught.

Fix: the patch was made again from the current schematic with the same change (M_tail 90 um to 22.5 um, and the same edit of layout/sig.tcl). On a patched copy the settling bench read 6.4 to 30 % against 0.05 % at the four corners, and the next CI caught the fault by settling. Any edit near a patched line needs the fault patches checked with `patch --dry-run` before CI.
