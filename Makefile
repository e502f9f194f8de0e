# Characterisation, merging and checks. Per-cell Liberty goes to lib/, merged libraries to build/lib/.
FOGLINE := target/release/fogline
LIB ?= hd
CORNER ?= tt_025C_1v80
CELL ?= a21oi_2
LIST ?= cells/first_cells.toml
REPORT ?= reports/characterisation.md
OUT ?= lib
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs decks/*.sp)

.PHONY: lib all units merge fresh test signoff report twins check-twins check-paths check-paths-all check-tristate check-constraint check-noise check-noise-all map

$(FOGLINE): $(SOURCES)
	cargo build --release --locked
	touch $@

lib: $(FOGLINE)
	$(FOGLINE) lib --library $(LIB) --corner $(CORNER) --cell $(CELL) --list $(LIST)

all: $(FOGLINE)
	mkdir -p $(dir $(REPORT))
	$(FOGLINE) all --list $(LIST) --report $(REPORT)

# Every unit of the cell list as its own file target, for make -j or a site's scheduler. Each
# unit runs in its own build folder, so units share no run folder and no cache. The list is read
# while the makefile is, so that no recipe starts another make under the scheduler's shell.
ifneq ($(filter units,$(MAKECMDGOALS)),)
UNIT_FILES := $(shell cargo build --release --locked --quiet && $(FOGLINE) units --list $(LIST) --out $(OUT))
ifeq ($(strip $(UNIT_FILES)),)
$(error no units read from $(LIST))
endif
endif
units: $(UNIT_FILES)

# OUT/LIB/CORNER/CELL.lib, with its noise and left-out files beside it
$(OUT)/%.lib: $(FOGLINE)
	$(FOGLINE) lib --library $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) --cell $(word 3,$(subst /, ,$*)) \
	  --list $(LIST) --out $(OUT) --build build/units/$* $(if $(WORKERS),--workers $(WORKERS))

# every library and corner folder under lib/
merge: $(FOGLINE)
	@set -e; for folder in lib/*/*/; do \
	  library=$$(basename $$(dirname $$folder)); corner=$$(basename $$folder); \
	  $(FOGLINE) merge --library $$library --corner $$corner; \
	done

# the CI sample, characterised afresh for [[rebuilt]]
fresh: $(FOGLINE)
	$(FOGLINE) all --list cells/ci_sample.toml --out build/fresh/lib --build build

# disable delays and the disabled capacitance of a written three-state cell, against ngspice
check-tristate: $(FOGLINE)
	$(FOGLINE) check-tristate --library $(LIB) --corner $(CORNER) --cell $(or $(TRISTATE),einvp_8)

# the counter design mapped onto every merged library, stopping at the first that fails
map: $(FOGLINE)
	@for library in build/lib/*/*/*.lib; do \
	  if [ ! -f "$$library" ]; then echo "no merged library under build/lib, run make merge first"; exit 1; fi; \
	  $(FOGLINE) check-map --liberty $$library --design tests/cases/designs/counter.v \
	    || { echo "mapping check failed on $$library"; exit 1; }; \
	done

# arc curves against direct bisections at unseen widths and between loads, pin curves against
# every state of the function, and propagation tables against direct bump runs, from the copies
# that merge writes back. CI's fixed list: hd a21oi_2 at every load, hdll a21oi_2 and mux2i_1 S
# in both libraries at the lightest load, the propagation of a21oi_2 A1 and B1 in both libraries
# (the arcs the fresh sample builds) and of hd mux2i_1 A0 (doc/noise.md). hdll mux2i_1 S holds
# the pin curve whose arc curve is steepest next to its narrowest failing width.
check-noise: merge
	$(FOGLINE) check-noise --library hd --corner tt_025C_1v80 --cell a21oi_2 --propagation A1,B1
	$(FOGLINE) check-noise --library hdll --corner tt_025C_1v80 --cell a21oi_2 --loads 1 --propagation A1,B1
	$(FOGLINE) check-noise --library hd --corner tt_025C_1v80 --cell mux2i_1 --pins S --loads 1 --propagation A0
	$(FOGLINE) check-noise --library hdll --corner tt_025C_1v80 --cell mux2i_1 --pins S --loads 1

# every curve of every cell with a noise file, at every load: a release job, outside CI
check-noise-all: merge
	@set -e; for file in build/lib/*/*/cells/*.noise.lib; do \
	  corner=$$(basename $$(dirname $$(dirname $$file))); library=$$(basename $$(dirname $$(dirname $$(dirname $$file)))); \
	  cell=$$(basename $$file .noise.lib); \
	  $(FOGLINE) check-noise --library $$library --corner $$corner --cell $$cell --propagation all; \
	done

# one setup and one hold value of a written storage cell, against a direct sweep of the data
# offset, and its recovery and removal against bisections from both clock histories
check-constraint: $(FOGLINE)
	$(FOGLINE) check-constraint --library $(LIB) --corner $(CORNER) --cell $(or $(STORAGE),dfrtp_1)

test: $(FOGLINE)
	cargo test --release --locked

signoff: merge
	signoff run signoff/hd.toml
	signoff run signoff/hdll.toml

# error tables and histograms from the last sign-off runs
report: $(FOGLINE)
	$(FOGLINE) report --signoff build/signoff --out $(or $(REPORTS),reports)

# our designs' longest and shortest flop-to-flop paths on hd and hdll at tt, OpenSTA with a SPEF
# of the mapped wires and the SDF read back, against ngspice on each whole path
PATH_DESIGNS := tests/cases/designs/counter.v tests/cases/designs/adder.v
check-paths: merge
	@set -e; for library in hd hdll; do for design in $(PATH_DESIGNS); do \
	  $(FOGLINE) check-paths --liberty build/lib/$$library/tt_025C_1v80/fogline_$${library}__tt_025C_1v80.lib --design $$design; \
	done; done

# the same on every merged library, recorded in reports/paths.md: a release job outside CI
check-paths-all: merge
	@set -e; commit=$$(git describe --always --dirty); \
	{ echo "Generated by \`make check-paths-all\` at commit $$commit, one row a path of \`fogline check-paths\` with its 3 longest and 2 shortest paths. Times in ps; a stage is listed where its own delay is more than 10 % off ngspice's."; \
	  echo; echo "| Library | Corner | Design | Path | OpenSTA | ngspice | Error | Stages over 10 % |"; echo "|---|---|---|---|---|---|---|---|"; } > reports/paths.md; \
	for library in build/lib/*/*/*.lib; do for design in $(PATH_DESIGNS); do \
	  $(FOGLINE) check-paths --liberty $$library --design $$design --record reports/paths.md; \
	done; done

# hd against hdll from the committed files of lib/, with a plot of each arc state beside it
twins: $(FOGLINE)
	$(FOGLINE) twins --list cells/twin_cells.toml --lib lib --out $(or $(TWINS),reports/twins.md)

# one comparison of the twin report against direct bisections in both libraries
check-twins: $(FOGLINE)
	$(FOGLINE) check-twins --corner tt_025C_1v80 --cell a21oi_2 --pin A1 --when 'A2&!B1' --kind rise --width 100 --load 0.5
