v {xschem version=3.4.7 file_version=1.2
* Stand-in schematic of ota for the CACE tests. CACE netlists it before every run, and the templates include
* ota.spice instead.
}
G {}
K {}
V {}
S {}
E {}
