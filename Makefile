# Ipvane library build and checks

PYTHON ?= $(PYTHON_EXE)
ifeq ($(strip $(PYTHON)),)
$(error PYTHON_EXE is not set; point it at a Python with the klayout module)
endif
TEMPLATE ?= templates/ipvane_tall.toml
SIGNOFF_CONFIG ?= signoff/ipvane.toml
BUILD ?= build

# signoff writes its run folder under build/ whatever BUILD is.
SIGNOFF_RUN = build/signoff/$(basename $(notdir $(SIGNOFF_CONFIG)))

# Run a step and print its wall time.
timed = @start=$$(date +%s); $(1); status=$$?; \
	echo "time: $(2) $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all cells lef char lib views constraints keeper block signoff reports pytest pending test clean

all: cells lef lib block signoff pending

cells:
	$(call timed,$(PYTHON) -m cells.build --template $(TEMPLATE) --out $(BUILD),cells)

lef: cells
	$(call timed,$(PYTHON) -m cells.lef --template $(TEMPLATE) --gds $(BUILD)/gds --out $(BUILD)/lef,lef)

char: cells lef
	$(call timed,$(PYTHON) -m char --config $(SIGNOFF_CONFIG) --out $(BUILD)/char $(if $(JOBS),--jobs $(JOBS)),char)

lib: char
	$(call timed,$(PYTHON) -m char.liberty --char $(BUILD)/char --out $(BUILD)/lib,lib)

# Copy rebuilt views over the committed ones, after you have read the difference.
views: lef lib
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m char.specify --liberty lib/ipvane_typ_1p20V_25C.lib --verilog cells/verilog

# Measure setup, pulse widths and the swap of ipv_dxor4_1 on its extracted netlist, against the committed Liberty.
# The characteriser's largest bisection step at the middle table point is that of the low phase of PC, a
# geometric search from 1 ps to 8.95 ns in eight rounds, whose answer lies within 3.5% above the boundary:
# 9.6 ps at the slow corner's 0.275 ns. The bench takes 12 ps.
CONSTRAINTS = $(PYTHON) benches/constraints_dxor4.py --liberty-step 0.012 $(if $(JOBS),--jobs $(JOBS))
constraints: lib
	$(call timed,$(CONSTRAINTS) --report build/constraints_dxor4/constraints_dxor4.md,constraints)

# Measure the energy per cycle of ipv_dxor4_1 through its feedback PMOS T1 and T2 in the FO4 bench, on the
# extracted cell, beside signoff's own run of the unchanged bench, whose energy figure it must meet.
KEEPER_OUT = build/keeper_dxor4
KEEPER_REPORT ?= $(KEEPER_OUT)/keeper_dxor4.md
keeper: cells lef
	$(call timed,signoff extract -j $(or $(JOBS),2) --out $(KEEPER_OUT)/extract $(SIGNOFF_CONFIG) ipv_dxor4_1 sg13g2_buf_1 sg13g2_xor2_1,keeper extract)
	$(call timed,signoff sim -j $(or $(JOBS),2) --out $(KEEPER_OUT)/signoff $(SIGNOFF_CONFIG) fo4_dxor4_1,keeper signoff sim)
	$(call timed,$(PYTHON) benches/keeper_dxor4.py --signoff $(KEEPER_OUT)/signoff --out $(KEEPER_OUT) --report $(KEEPER_REPORT) $(if $(JOBS),--jobs $(JOBS)),keeper)

# Place and route the block of every row cell, time it at both Liberty corners and measure its tap distance.
# The flow's folders are fixed in block/config.mk, so the block reads build/lef and build/gds and always goes
# to build/block. Its log is build/block/flow.log, whose end is printed when the flow fails, and its wall time
# is build/block/flow_seconds.
BLOCK_OUT = build/block
BLOCK_REPORT ?= $(BLOCK_OUT)/block.md
block: cells lef
	rm -rf $(BLOCK_OUT)
	$(call timed,$(PYTHON) -m block.rows --template $(TEMPLATE) --out $(BLOCK_OUT)/rows.tcl,block rows)
	@start=$$(date +%s); $(MAKE) --no-print-directory -C block finish > $(BLOCK_OUT)/flow.log 2>&1 \
		|| { tail -n 40 $(BLOCK_OUT)/flow.log; exit 1; }; \
		seconds=$$(( $$(date +%s) - start )); echo $$seconds > $(BLOCK_OUT)/flow_seconds; \
		echo "time: block flow $$seconds s"
	$(call timed,for corner in typ slow; do \
		IPVANE_ROOT=$(CURDIR) IPVANE_BUILD=$(CURDIR)/$(BLOCK_OUT) IPVANE_CORNER=$$corner \
		sta -no_init -exit block/sta.tcl > $(BLOCK_OUT)/sta_$$corner.log 2>&1 \
		|| { tail -n 20 $(BLOCK_OUT)/sta_$$corner.log; exit 1; }; \
		grep -h '^ipvane_dxor4_nochange\|^block_sta' $(BLOCK_OUT)/sta_$$corner.log; done,block sta)
	$(call timed,$(PYTHON) -m block.taps --template $(TEMPLATE) --def $(BLOCK_OUT)/6_final.def \
		--gds build/gds --json $(BLOCK_OUT)/taps.json,block taps)
	$(call timed,$(PYTHON) -m block.report --build $(BLOCK_OUT) --report $(BLOCK_REPORT),block report)

signoff: cells lef lib block
	$(call timed,signoff run $(SIGNOFF_CONFIG),signoff)

# Rewrite reports/ from fresh runs. Each report names the commit it was made at, so commit first: the
# scripts refuse to write into reports/ where a tracked file outside reports/ differs from its commit.
reports: signoff
	$(call timed,$(PYTHON) benches/report.py --run $(SIGNOFF_RUN) --out reports --config $(SIGNOFF_CONFIG),reports)
	$(call timed,$(PYTHON) -m block.report --build $(BLOCK_OUT) --report reports/block.md,block report)
	$(call timed,$(CONSTRAINTS) --report reports/constraints_dxor4.md,constraints)
	$(MAKE) --no-print-directory keeper KEEPER_REPORT=reports/keeper_dxor4.md

pytest:
	$(call timed,$(PYTHON) -m pytest -v tests,pytest)

pending:
	@echo "signoff/pending:"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory cells lef lib pytest block signoff constraints pending; status=$$?; \
	echo "time: test $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf $(BUILD)
