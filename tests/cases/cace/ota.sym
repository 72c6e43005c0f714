v {xschem version=3.4.7 file_version=1.2
* Stand-in symbol of ota for the CACE tests, with the ports of the cell
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=cmc dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vbn dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
