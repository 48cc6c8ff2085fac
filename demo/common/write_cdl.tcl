# Writes the routed block's CDL (our cells and the kit's as masters) for kit LVS.
# Environment: ODB (routed database), KIT_CDL, OUR_CDL, OUT.
read_db $::env(ODB)
write_cdl -masters [list $::env(KIT_CDL) $::env(OUR_CDL)] $::env(OUT)
