# Device table with cut names

The first headroom runs read the table that `show m : vds vdsat` prints, and ngspice cut every device name to 21 characters in it (m.xota.xm_tinvn5.msky), so a longer instance name could not be told apart. With `set altshow` ngspice prints each device under its full name, but each entry then carries a `model = ...` line, which signoff would read from the log as a figure named model. The openloop bench now writes the three tables (mid swing and both ends of the swing) to files in its run folder with `show m : vds vdsat > devices_mid.txt`, and benches/headroom.py reads them and fails on a missing file, an unread line or a device without a finite vds or vdsat.
