# ipso-rail: generated views, tests and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

CELLS := ipso_wellbias_1 ipso_ebufn_fs_4
CELLGEN := target/release/cellgen
JOBS ?= $(shell nproc)
SOURCES := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock

.PHONY: all views test signoff clean

all: views signoff

$(CELLGEN): $(SOURCES)
	cargo build --release --locked -p cellgen

# site LEF, then layout, folding search, GDS, LEF, the folding report and the area report
views: $(CELLGEN)
	$(CELLGEN) site
	$(CELLGEN) --jobs $(JOBS) build $(CELLS)
	$(CELLGEN) area $(CELLS)

test:
	cargo test --release --locked --workspace

signoff: views
	signoff run signoff/ipso.toml

clean:
	rm -rf build target
