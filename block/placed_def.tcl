# The placed block, VDDL wires included, for pin access before routing
read_db $::env(RESULTS)/3_place.odb
write_def $::env(OUT)
