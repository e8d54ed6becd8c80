* brown-out monitor as a resistive load and a known bias sink, for the supply bench tests

* The sink takes less than the bench mirror gives, so the mirror leaves saturation and carries exactly SINK.
.subckt monitor vdd vss vref ibias ok
rload vdd vss LOAD
isink ibias vss dc SINK
bok ok vss v = LEVEL * v(vdd)
.ends monitor
