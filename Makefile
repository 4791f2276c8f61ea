# ipso-rail: generated views, tests and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

CELLS := ipso_wellbias_1 ipso_ebufn_fs_4
KIT_CELLS := sg13g2_ebufn_4 sg13g2_ebufn_2 sg13g2_einvn_2
BIN := target/release
JOBS ?= $(shell nproc)
SOURCES := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock
TYPICAL := build/lib/ipso_rail_tt_1p20V_25C.lib
LAYOUT := build/layout.stamp
EXTRACTED := build/extracted.stamp
KIT_EXTRACTED := build/kit_extracted.stamp

.PHONY: all views layout extract characterise update test signoff curves clean

all: views signoff

$(BIN)/cellgen $(BIN)/charz $(BIN)/views $(BIN)/benchpost &: $(SOURCES)
	cargo build --release --locked -p cellgen -p charz -p views -p benchpost

views:
	$(MAKE) layout
	$(MAKE) characterise

# site LEF, then layout, folding search, GDS, LEF, the folding report and the area report
$(LAYOUT): $(BIN)/cellgen $(wildcard cells/*/topology.toml)
	$(BIN)/cellgen site
	$(BIN)/cellgen --jobs $(JOBS) build $(CELLS)
	$(BIN)/cellgen area $(CELLS)
	touch $@

$(EXTRACTED): $(LAYOUT) $(wildcard cells/*/*.spice) signoff/ipso.toml
	signoff extract signoff/ipso.toml
	touch $@

layout: $(LAYOUT)

$(KIT_EXTRACTED): signoff/ipso.toml
	signoff extract signoff/ipso.toml $(KIT_CELLS)
	touch $@

extract: $(EXTRACTED)

# Liberty at every corner of signoff/ipso.limits.toml, from the extracted netlists of the last
# layout, then the kit's three-state cells at tt on the same footing for doc/characterisation.rst,
# then the Verilog models from the typical Liberty
characterise: $(EXTRACTED) $(KIT_EXTRACTED) $(BIN)/charz $(BIN)/views
	$(BIN)/charz --jobs $(JOBS) $(CELLS)
	$(BIN)/charz --jobs $(JOBS) --kit --corner tt $(KIT_CELLS)
	$(BIN)/views --liberty $(TYPICAL) --out build/verilog $(CELLS)

# built views into the committed folders, which signoff compares with the next build
update:
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# the Z capacitance test reads the extracted driver, and the delay calculation test the extracted driver and
# sg13g2_ebufn_4
test: $(EXTRACTED) $(KIT_EXTRACTED)
	cargo test --release --locked --workspace

# the power-down benches read their figures through benchpost
signoff: views $(BIN)/benchpost
	signoff run signoff/ipso.toml

# back-feed curves of the last signoff run, for the datasheets and doc/specification.rst
curves: $(BIN)/benchpost
	$(BIN)/benchpost collect build/signoff/ipso/spec/backfeed reports/backfeed.csv
	$(BIN)/benchpost plot reports/backfeed.csv doc/backfeed.svg --at tt:25 --at ff:125

clean:
	rm -rf build target
