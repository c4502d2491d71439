v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* ustra.sym  Ustra power amplifier with its windings
* ============================================================================
* spice_sym_def stops xschem from writing an empty .subckt for the symbol,
* which would clash with the included deck.
}
G {}
K {type=subcircuit
format="@name @@rfin_p @@rfin_n @@rfout @@range @@vdd @@vccd @@vss @@vss_aux @symname lscale=@lscale"
template="name=x1 lscale=1"
spice_sym_def="* ustra is defined in spice/ustra.spice, which needs the other decks of spice/"
}
V {}
S {}
E {}
L 4 -130 -100 130 -100 {}
L 4 130 -100 130 100 {}
L 4 130 100 -130 100 {}
L 4 -130 100 -130 -100 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 130 0 150 0 {}
L 4 -150 20 -130 20 {}
L 4 0 -120 0 -100 {}
L 4 -150 60 -130 60 {}
L 4 -40 100 -40 120 {}
L 4 40 100 40 120 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=rfin_p dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=rfin_n dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=rfout dir=out}
B 5 -152.5 17.5 -147.5 22.5 {name=range dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -152.5 57.5 -147.5 62.5 {name=vccd dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=vss_aux dir=inout}
T {rfin_p} -125 -66 0 0 0.2 0.2 {}
T {rfin_n} -125 -26 0 0 0.2 0.2 {}
T {rfout} 125 -6 0 1 0.2 0.2 {}
T {range} -125 14 0 0 0.2 0.2 {}
T {vdd} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {vccd} -125 54 0 0 0.2 0.2 {}
T {vss} -40 84 0 0 0.2 0.2 {hcenter=true}
T {vss_aux} 40 84 0 0 0.2 0.2 {hcenter=true}
T {2.4 GHz transmit PA} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {windings included} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 10 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -120 0 0 0.25 0.25 {}
T {lscale=@lscale} 135 104 0 0 0.2 0.2 {}
