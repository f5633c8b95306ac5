v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist arlclamp5v"
lvs_format="@name @pinlist @name\\\\_body arlclamp5v_core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 -10 10 10 10 {}
L 4 -10 10 0 -10 {}
L 4 0 -10 10 10 {}
L 4 -10 -10 10 -10 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {VDD} 5 -45 0 0 0.2 0.2 {}
T {VSS} 5 32 0 0 0.2 0.2 {}
T {@name} 45 -25 0 0 0.2 0.2 {}
T {@symname} 45 10 0 0 0.2 0.2 {}
