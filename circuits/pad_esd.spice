.subckt pad_esd pad vdd vss

* 2 kV diodes, the smallest the kit has
XDup vdd pad vss diodevdd_2kv
XDdown vdd pad vss diodevss_2kv

* pad metal, 145.3 fF beside the diodes' 54.7 fF at 0 V, as the kit's bondpad model is empty
XCmetal pad vss cparasitic c=145.3f

.ends pad_esd
