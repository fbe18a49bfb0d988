# ERLA — Edge-Register Layout Academy. `make help` lists the targets.
# The kit: $PDK_ROOT/ihp-sg13g2 (PDK is set to ihp-sg13g2 here whatever the machine says).
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
PY ?= python3
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
export ERLA_JOBS ?= $(JOBS)
CELLS ?= $(notdir $(patsubst %/cell.toml,%,$(wildcard cells/*/cell.toml)))
LAB ?= 1
SUB ?=
DUT ?=
SWEEP_CORNERS ?=
SWEEP_TEMPS ?=
SWEEP_OUT ?=

.PHONY: all help setup gds drc lvs function lib lef verilog views block figures bench temp-sweep pictures grade test bench-char bench-time clean

all: setup gds drc lvs function views block figures pictures ## the main job: build, sign off and characterize every cell, print the figure table

help: ## this list
	@grep -E '^[a-z-]+:.*##' $(MAKEFILE_LIST) | sed 's/:.*##/\t/' | expand -t 14

setup: ## install what ERLA uses (apt and pip) on a fresh machine
	bash scripts/setup.sh

gds: ## write build/gds/<cell>.gds for every cell
	$(PY) -m erla.build gds $(CELLS)

drc: gds ## kit DRC (run_drc.py --no_density) on every cell and on the abutment array
	$(PY) -m erla.signoff drc

lvs: gds ## kit LVS (run_lvs.py, strict ports) of every cell against its hand schematic
	$(PY) -m erla.signoff lvs

function: gds ## every cell extracted (Magic) and simulated (ngspice) against its Verilog model at tt and slow; flip-flops also hold with CLK stopped
	$(PY) -m erla.funcsim
	$(PY) -m erla.seqsim

lib: gds ## characterize every cell (inverters and flip-flops) at tt and slow into lib/*.lib (ngspice on Magic extraction)
	for c in $(CELLS); do $(PY) -m erla.char --cell $$c --gds build/gds/$$c.gds --out lib/ || exit 1; done

lef: gds ## write lef/erla_stdcell.lef from the GDS
	$(PY) -m erla.lef write

verilog: lib ## write verilog/erla_stdcell.v, delays from the Liberty files
	$(PY) -m erla.verilog write

views: lib lef verilog ## Liberty, LEF and Verilog

block: views ## place and route erla_block with OpenROAD; STA at both corners; DRC + LVS of the merged GDS
	$(PY) -m erla.block --cores $(JOBS)

figures: gds ## print the figure tables (ERLA cells beside the kit's; the S-7 flip-flop bench at tt and slow) into reports/figures.md and README.md
	$(PY) -m erla.figures
	$(PY) -m erla.ffbench.report --jobs $(JOBS)

bench: gds ## the S-7 flip-flop bench (one erla_inv_4 driving ten DUTs) at tt and slow, every figure printed: make bench [DUT=erla_tgff_1]
	$(PY) -m erla.ffbench --jobs $(JOBS) $(if $(DUT),--dut $(DUT))

temp-sweep: gds ## the S-7 bench on every DUT at tt and slow at SPEC S-4's sweep temperatures into reports/temp_sweep.md [SWEEP_CORNERS= SWEEP_TEMPS= SWEEP_OUT=]
	$(PY) -m erla.ffbench.report --sweep --jobs $(JOBS) $(if $(SWEEP_CORNERS),--corners $(SWEEP_CORNERS)) $(if $(SWEEP_TEMPS),--temps $(SWEEP_TEMPS)) $(if $(SWEEP_OUT),--out $(SWEEP_OUT))

pictures: gds ## PNG of every cell's layout and its key waveforms into reports/
	$(PY) -m erla.signoff pictures
	$(PY) -m erla.plots

grade: ## grade a lab submission: make grade LAB=1 [CELL=erla_inv_4] SUB=path/to/cell.gds (default CELL: the lab's first cell; default SUB: the reference)
	@$(PY) -m erla.kit >/dev/null   # no kit: stop with nokit before grading anything
	ERLA_SUB=$(SUB) ERLA_CELL=$(CELL) $(PY) -m pytest -q -p no:cacheprovider labs/lab$(LAB)_*/

test: setup ## run every test (what CI runs)
	$(PY) -m pytest -q

bench-char: gds ## printed benchmark: one flip-flop's full Liberty (both corners) on 8 and on 2 workers, wall time and transients
	$(PY) -m erla.char.bench --cell erla_tgff_1 --jobs 8 2

bench-time: gds ## printed benchmark: the S-7 bench of erla_tgff_1 at tt on 8 and on 2 workers, wall time and the longest tasks
	$(PY) -m erla.ffbench --dut erla_tgff_1 --corners tt --benchmark 8 2

clean: ## remove build/
	rm -rf build
