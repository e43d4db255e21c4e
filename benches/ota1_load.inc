* integrating load of one first-integrator output: ci1 in series with cs1, cs2a and wire
.subckt ota1_load out vss
xci1 out sum cap_cmim w=51.6u l=51.6u
xcs1 sum vss cap_cmim w=25.8u l=25.8u
xcs2a out vss cap_cmim w=16.3u l=16.3u
cwire out vss 50f

* dc path for the floating plate, a fixture
rdc sum vss 1g
.ends ota1_load
