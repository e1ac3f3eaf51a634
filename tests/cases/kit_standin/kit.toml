# Stand-in kit of three inverters, read from the folder named by $STANDIN_KIT
[nokit]
models = "$PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm"
osdi = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
netlist = "$STANDIN_KIT/standin_{flavour}.sp"
plain_netlist = "$STANDIN_KIT/standin_{flavour}.cdl"
liberty = "$STANDIN_KIT/standin_{threshold}_TT.lib"
lef = "$STANDIN_KIT/standin_{flavour}.lef"
suffix = "_ASAP7_75t_{flavour}"

[nokit.flavours]
R = "RVT"

[nokit.functions]
INV = "!A"
