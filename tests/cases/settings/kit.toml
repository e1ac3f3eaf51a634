[asap7]
models = "$PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm"
osdi = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
netlist = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{flavour}.sp"
plain_netlist = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{flavour}.cdl"
liberty = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_*_{threshold}_TT_*.lib*"
lef = "$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{flavour}_1x_*.lef"
suffix = "_ASAP7_75t_{flavour}"

[asap7.flavours]
R = "RVT"
L = "LVT"
SL = "SLVT"

[asap7.functions]
INV = "!A"
NAND2 = "!(A & B)"
