# motif-ram build, one kit at a time: make cells KIT=sky130 or KIT=sg13g2
KIT ?= sky130
PYTHON ?= python3
CELLS := storage_cell latch_pair transfer_pair guard_ring sense_amp data_io column
BENCHES := read margin retention
BUILD := build/$(KIT)

.PHONY: cells gds spice install test signoff signoff-sky130 signoff-sg13g2 pending storage-cap sense-amp-caps sense-amp-extracted check-structure strip-track

cells: install gds spice

# Reinstall when the package that Python finds is another checkout's. -P keeps this
# folder off the path, so that the import finds what is installed.
install:
	@$(PYTHON) -P -c 'import pathlib, sys, motif_ram; \
	  sys.exit(pathlib.Path(motif_ram.__file__).resolve().parents[1] != pathlib.Path(sys.argv[1]).resolve())' \
	  '$(CURDIR)' 2>/dev/null || $(PYTHON) -m pip install -q -e .

# gds and spice run from this folder and need no install, so a fault's copy can remake them
gds:
	$(PYTHON) -m motif_ram.build --kit $(KIT) --out $(BUILD)/gds --spice $(BUILD)/spice

# cell netlists, and the column benches as plain decks beside the stimulus each one includes
spice:
	@mkdir -p $(BUILD)/spice
	@for cell in $(CELLS); do \
	  $(PYTHON) xschem/netlist.py $(KIT) xschem/cells/$$cell.sch $(BUILD)/spice/$$cell.spice || exit 1; \
	done
	@for bench in $(BENCHES); do \
	  $(PYTHON) xschem/netlist.py $(KIT) xschem/tb/$$bench.sch $(BUILD)/spice/$$bench.spice || exit 1; \
	  $(PYTHON) benches/column_stimulus.py --kit $(KIT) --bench $$bench --out $(BUILD)/spice/$${bench}_stimulus.spice || exit 1; \
	done

test:
	$(MAKE) cells KIT=sky130
	$(MAKE) cells KIT=sg13g2
	$(PYTHON) -m pytest -q
	$(MAKE) -j2 --output-sync=target signoff
	$(PYTHON) -m pytest -q -m after_signoff
	@$(MAKE) --no-print-directory pending

signoff: signoff-sky130 signoff-sg13g2

signoff-sky130 signoff-sg13g2: signoff-%:
	signoff run signoff/ram_$*.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# latch-node and bitline-terminal capacitance of the sense amplifier, schematic against extracted,
# and the latch nodes' couplings to the nets that switch, at each corner
sense-amp-caps: gds spice
	signoff extract signoff/ram_$(KIT).toml sense_amp --out $(BUILD)/sense_amp_caps/log --to $(BUILD)/sense_amp_caps/net -j 1
	@for corner in tt ss_cold ff_hot; do \
	  $(PYTHON) benches/sense_amp_caps.py --kit $(KIT) --corner $$corner --schematic $(BUILD)/spice/sense_amp.spice \
	    --extracted $(BUILD)/sense_amp_caps/net/sense_amp.spice --work $(BUILD)/sense_amp_caps/sim/$$corner || exit 1; \
	done

# the column's read bench and margin bench without mismatch at each corner, once with the extracted
# sense amplifier in place of its schematic
sense-amp-extracted: sense-amp-caps
	@for corner in tt ss_cold ff_hot; do \
	  runs=$(BUILD)/sense_amp_extracted/$$corner; \
	  signoff sim signoff/ram_$(KIT).toml read --schematic --corner $$corner -j 1 --out $$runs/read_runs || exit 1; \
	  $(PYTHON) benches/extracted_sense_amp.py --kit $(KIT) --corner $$corner --runs $$runs/read_runs/spec/read \
	    --extracted $(BUILD)/sense_amp_caps/net/sense_amp.spice --work $$runs/read \
	    --figures signal_zero_mv signal_one_mv access_ns signal_idle_zero_read_mv signal_idle_one_read_mv \
	    dummy_zero_mv || exit 1; \
	  signoff sim signoff/ram_$(KIT).toml margin --schematic --corner $$corner --samples 0 -j 1 \
	    --out $$runs/margin_runs || exit 1; \
	  $(PYTHON) benches/extracted_sense_amp.py --kit $(KIT) --corner $$corner --runs $$runs/margin_runs/spec/margin \
	    --extracted $(BUILD)/sense_amp_caps/net/sense_amp.spice --work $$runs/margin \
	    --figures signal_zero_mv signal_one_mv offset_mv margin_mv dummy_mv || exit 1; \
	done

# storage capacitance and node leakage of the extracted storage_cell
storage-cap: gds
	signoff extract signoff/ram_$(KIT).toml storage_cell --out $(BUILD)/storage_cap/log --to $(BUILD)/storage_cap/net -j 1
	$(PYTHON) benches/storage_cap.py --kit $(KIT) --netlist $(BUILD)/storage_cap/net/storage_cell.spice --work $(BUILD)/storage_cap/sim

# guard ring around the built sense amplifier, and around each amplifier of the sense strip
check-structure:
	$(PYTHON) -m motif_ram.structure --kit $(KIT) --gds $(BUILD)/gds/sense_amp.gds --amplifiers 1
	slots=$$($(PYTHON) -c 'import sys; from motif_ram import kits; from motif_ram.cells import sense_amp; \
	  print(sense_amp.slots(kits.load(sys.argv[1])))' $(KIT)) && \
	  $(PYTHON) -m motif_ram.structure --kit $(KIT) --gds $(BUILD)/gds/sense_strip.gds --amplifiers $$slots

# capacitance per um of a bitline track in the sense strip, and the largest amplifier the bitline budget allows
strip-track: spice
	$(PYTHON) benches/strip_track.py cells --kit $(KIT) --out $(BUILD)/strip_track/cells
	rm -rf $(BUILD)/strip_track/net
	signoff extract $(BUILD)/strip_track/cells/strip_track.toml --out $(BUILD)/strip_track/log --to $(BUILD)/strip_track/net -j 1
	$(PYTHON) benches/strip_track.py budget --kit $(KIT) --netlists $(BUILD)/strip_track/net \
	  --column $(BUILD)/spice/column.spice --work $(BUILD)/strip_track/sim
