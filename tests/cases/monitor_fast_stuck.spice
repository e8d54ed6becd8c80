* brown-out monitor whose ok is tied to one net, for the fast bench tests
.subckt monitor vdd vss vref ibias ok
rbias ibias vss 1meg
rload vdd vss 1meg
vtie ok TIE 0
.ends monitor
