# enna-column build

PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS := $(HD)/spice/sky130_fd_sc_hd.spice
CELL_MODELS := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := opamp trim_dac column_load sample_hold cds enna_column
BLOCKS := opamp trim_dac column_load sample_hold cds

BUILD := build

# subcircuit pin order of trim_logic, as the column instantiates it
LOGIC_PORTS := sclk sdi load reset amp sdo u g1 g1_n g8 g8_n
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

# abc writes its scratch files under TMPDIR
export TMPDIR := /tmp

.PHONY: logic layout layout-plots logic-sim flow test read signoff crossings sizing plots model-ramp model-noise model-trim trim-modes clean
.DELETE_ON_ERROR:

logic: $(BUILD)/trim_logic.spice $(BUILD)/trim_logic_cosim.vvp

$(BUILD)/trim_logic.json: rtl/trim_logic.sv Makefile | $(BUILD)
	yosys -q -l $(BUILD)/trim_logic.yosys.log -p "\
	  read_liberty -lib $(LIBERTY); \
	  read_slang $<; \
	  synth -flatten -top trim_logic; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow*; \
	  opt_clean -purge; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	  opt_clean -purge; \
	  check -assert; \
	  tee -o $(BUILD)/trim_logic.stat stat -liberty $(LIBERTY); \
	  write_verilog -noattr $(BUILD)/trim_logic.gl.v; \
	  write_json $@"

$(BUILD)/trim_logic.spice: $(BUILD)/trim_logic.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $(CELLS) --top trim_logic --ports $(LOGIC_PORTS) -o $@

# The same mapped netlist as an Icarus image for ngspice's d_cosim, which the trim bench runs in
# place of the register's transistors
$(BUILD)/trim_logic_cosim.vvp: $(BUILD)/trim_logic.json benches/trim_logic_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s trim_logic_cosim -o $@ \
	  $(CELL_MODELS) $(BUILD)/trim_logic.gl.v benches/trim_logic_cosim.v

# Each script writes build/layout/NAME.gds; Magic exits 0 on a script error, so the GDS is checked.
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

# the strip reads every block's GDS
$(BUILD)/layout/enna_column.gds: $(BLOCKS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/primitives.tcl layout/one_finger.tcl | $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/layout/$*.log 2>&1
	test -s $@

# layout pictures for the datasheet, drawn with KLayout's Python module
# Each picture names the commit that its script was drawn from.
layout-plots: layout
	$(foreach cell,$(LAYOUTS),$(PYTHON_EXE) doc/layout_plot.py $(BUILD)/layout/$(cell).gds doc/$(cell)_layout.png \
	  "$(cell), drawn from commit $$(git rev-parse --short HEAD)" &&) true

# The same testbench runs on the RTL and on the mapped netlist.
logic-sim: $(BUILD)/trim_logic.json
	iverilog -g2012 -o $(BUILD)/tb_trim_logic rtl/trim_logic.sv rtl/tb_trim_logic.sv
	vvp -n $(BUILD)/tb_trim_logic
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(BUILD)/tb_trim_logic_gl \
	  $(CELL_MODELS) $(BUILD)/trim_logic.gl.v rtl/tb_trim_logic.sv
	vvp -n $(BUILD)/tb_trim_logic_gl

# stock ORFS flow on the synthesised netlist, timed at the slow and fast Liberty; work in build/flow
flow: logic
	$(PYTHON) flow/run_flow.py

test: logic-sim
	$(PYTHON) -m pytest -q tests

# one read of six rows at typical, with the hold-node level of each row
read: logic layout
	signoff sim signoff/enna_column.toml read --corner tt
	@grep '^row' $(BUILD)/signoff/enna_column.sim.read/spec/read/tt/run.log

signoff: logic layout
	signoff run signoff/enna_column.toml

# Once, outside CI: each block's shortest bench at the crossings of the specification's ranges.
# The table is written even when a row misses, and the target then fails with signoff's status.
CROSSINGS := crossings/enna_column_crossings.toml

crossings: logic layout
	signoff run -j 3 $(CROSSINGS); status=$$?; \
	$(PYTHON) doc/crossings.py $(CROSSINGS) $(BUILD)/signoff/enna_column_crossings -o doc/crossings.rst && exit $$status

# Once, outside CI: the operating points and bench runs behind the datasheet's hand sizing.
# The operating points need device names, so they run on the schematics. The trim runs include
# the pending dac_step_hot row at 85 C and 1.7 V, so the table is written and the target then
# fails with signoff's status, as the crossing target does.
SIZING := sizing/enna_column_sizing.toml
COLUMN := signoff/enna_column.toml
SIZING_TRIM := tt:27 ss_cold:-20 ff_hot:85

sizing: logic layout
	status=0; \
	signoff sim -j 2 --schematic --out $(BUILD)/signoff/sizing $(SIZING) operating_point \
	  --corner tt,ss_cold,ff_hot || status=1; \
	signoff sim -j 2 --out $(BUILD)/signoff/sizing.column $(COLUMN) noise loop_reset loop_amplify \
	  opamp_gain read --corner tt,ss_cold,ff_hot || status=1; \
	for pair in $(SIZING_TRIM); do \
	  corner=$${pair%%:*}; \
	  signoff sim -j 2 --out $(BUILD)/signoff/sizing.trim.$$corner $(COLUMN) trim --samples 0 \
	    --corner $$corner --at temp=$${pair#*:} || status=1; \
	done; \
	$(PYTHON) doc/sizing.py $(BUILD)/signoff -o doc/sizing_table.rst && exit $$status

plots: logic layout
	$(PYTHON) doc/plots.py

# Records on the real-number model, outside CI. Each target runs the model bench for its
# parameters and the transistor benches it is compared with, two ngspice runs at a time, and
# writes its summary to build/model/.
model-ramp: logic layout
	$(PYTHON) -m enna.model_records ramp --corners ss_cold ff_hot

model-noise: logic layout
	$(PYTHON) -m enna.model_records noise

model-trim: logic layout
	$(PYTHON) -m enna.model_records trim

# Once, outside CI: the whole trim search at gains 1 and 8 on the eight mismatch samples, on
# transistors, recorded in doc/trim_modes.rst. The record is written even when a sample misses.
TRIM_MODES := 1 8

trim-modes: logic layout
	status=0; \
	for gain in $(TRIM_MODES); do \
	  signoff sim -j 3 --out $(BUILD)/signoff/trim.gain$$gain $(COLUMN) trim \
	    --corner tt --samples 8 --at gain=$$gain || status=1; \
	done; \
	$(PYTHON) doc/trim_modes.py $(foreach gain,$(TRIM_MODES),$(gain)=$(BUILD)/signoff/trim.gain$(gain)) \
	  --commit $$(git rev-parse --short HEAD) -o doc/trim_modes.rst && exit $$status

$(BUILD) $(BUILD)/layout:
	mkdir -p $@

clean:
	rm -rf $(BUILD)
