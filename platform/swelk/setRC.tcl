# Wire RC for the flow's estimates: the kit's typical values, as written in the kit's tech LEF
# (RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST, EDGECAPACITANCE of each layer). No set_layer_rc is
# given, so every layer keeps the tech LEF's figures; signal and clock wires are estimated on
# Metal2 and Metal3. Sign-off STA uses the SPEF from OpenRCX with the kit's rules instead.
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
