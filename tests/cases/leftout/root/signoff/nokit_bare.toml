# ------------------------------------------------------------------
#  nokit_bare.toml   configuration with no limits file
# ------------------------------------------------------------------

[library]
netlist = "build/netlist/{corner}/{cell}.sp"
