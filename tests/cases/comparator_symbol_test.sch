v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stand-in for the monitor: one comparator from cells/comparator.sym, with the net n_<pin> on each pin.
tests/xschem_symbol.rs netlists it with xschem and checks the call's node order.} -160 -220 0 0 0.3 0.3 {}
N 0 -80 0 -120 {lab=n_vdd}
N 0 -120 40 -120 {lab=n_vdd}
N 0 80 0 120 {lab=n_vss}
N 0 120 40 120 {lab=n_vss}
N -100 -40 -140 -40 {lab=n_inp}
N -100 40 -140 40 {lab=n_inn}
N -40 80 -40 120 {lab=n_ibias}
N -40 120 -80 120 {lab=n_ibias}
N 100 0 140 0 {lab=n_out}
C {comparator.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 40 -120 0 0 {name=p1 lab=n_vdd}
C {iopin.sym} 40 120 0 0 {name=p2 lab=n_vss}
C {ipin.sym} -140 -40 0 0 {name=p3 lab=n_inp}
C {ipin.sym} -140 40 0 0 {name=p4 lab=n_inn}
C {ipin.sym} -80 120 0 0 {name=p5 lab=n_ibias}
C {opin.sym} 140 0 0 0 {name=p6 lab=n_out}
