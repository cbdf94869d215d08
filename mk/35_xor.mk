# Originality (Swelk specification, §6.3): KLayout XOR of Activ, GatPoly and Metal1 of each Swelk
# cell against each cell of the kit's sg13g2_stdcell GDS; fails if any pair is equal. Report:
# $(BUILD)/xor/report.txt.
KIT_STDCELL_GDS := $(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

xor: $(BUILD)/xor/report.txt

$(BUILD)/xor/report.txt: $(GDS) $(ROOT)/scripts/xor/xor.py $(ROOT)/cells/cells.tsv
	@mkdir -p $(BUILD)/xor && rm -f $@
	$(PYTHON_EXE) $(ROOT)/scripts/xor/xor.py --swelk $(BUILD)/gds --cells "$(CELLS)" \
	  --kit $(KIT_STDCELL_GDS) --report $@.tmp > $(BUILD)/xor/xor.log 2>&1 \
	  || { cat $(BUILD)/xor/xor.log; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
