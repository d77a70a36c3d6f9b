# CRUMB build and sign-off

PYTHON ?= python3
VENV := .venv
# run the package from this tree's src, so that a patched copy of the project runs its own code
export PYTHONPATH := $(CURDIR)/src
CRUMB := $(VENV)/bin/python -m crumb.cli
GDS := build/gds
SOURCES := $(shell find src -name '*.py')

# cell:n:finger width:fingers:style
STACKS := \
	stack1_merged:1:4:8:merged \
	stack1_contacted:1:4:8:contacted \
	casc2_merged:2:4:8:merged \
	casc2_contacted:2:4:8:contacted \
	stack3_merged:3:4:8:merged \
	stack3_contacted:3:4:8:contacted \
	stack4_merged:4:4:8:merged \
	stack4_contacted:4:4:8:contacted \
	stack3_merged_f1:3:4:1:merged \
	stack3_merged_f2:3:4:2:merged

# stacks signed off inside a ptap guard ring, drawn round a core with no tap of its own
RINGED := \
	stack1_merged_ring:1:4:8:merged \
	casc2_merged_ring:2:4:8:merged \
	casc2_contacted_ring:2:4:8:contacted \
	stack3_merged_ring:3:4:8:merged \
	stack3_contacted_ring:3:4:8:contacted \
	stack4_merged_ring:4:4:8:merged \
	stack4_contacted_ring:4:4:8:contacted

field = $(word $(2),$(subst :, ,$(1)))
STACK_GDS := $(foreach s,$(STACKS),$(GDS)/$(call field,$(s),1).gds)
RING_GDS := $(foreach s,$(RINGED),$(GDS)/$(call field,$(s),1).gds)

.PHONY: all first layouts driver benches check-rings check-ladders check-antenna check-coupling signoff check-rc rc-reference rc check-run test sizes clean picture paths
.DELETE_ON_ERROR:

all: check-rings check-ladders check-antenna check-coupling signoff check-rc check-run

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

$(GDS):
	mkdir -p $@

define stack_rule
$(GDS)/$(call field,$(1),1).gds: $(VENV)/installed $(SOURCES) | $(GDS)
	$(CRUMB) prim stack --n $(call field,$(1),2) --w $(call field,$(1),3) \
		--fingers $(call field,$(1),4) --$(call field,$(1),5) -o $$@
endef
$(foreach s,$(STACKS),$(eval $(call stack_rule,$(s))))

define ring_rule
$(GDS)/$(call field,$(1),1).gds: $(VENV)/installed $(SOURCES) | $(GDS)
	$(CRUMB) prim stack --n $(call field,$(1),2) --w $(call field,$(1),3) \
		--fingers $(call field,$(1),4) --$(call field,$(1),5) --no-tap -o $(GDS)/$(call field,$(1),1)_core.gds
	$(CRUMB) prim ring --around $(GDS)/$(call field,$(1),1)_core.gds --kind ptap -o $$@
endef
$(foreach s,$(RINGED),$(eval $(call ring_rule,$(s))))

layouts: $(STACK_GDS) $(RING_GDS)

# rppd ladders: four taps at 2 kohm, the driver's divider RLA, RLB, RLC as 4, 7 and 8 units of 637 ohm,
# and the 2 kohm ladder drawn without its tap inside a ptap ring on VSS
LADDER_GDS := $(GDS)/ladder_4x2k.gds $(GDS)/ladder_divider.gds $(GDS)/ladder_4x2k_ring.gds

$(GDS)/ladder_4x2k.gds: $(VENV)/installed $(SOURCES) | $(GDS)
	$(CRUMB) prim ladder --taps 4 --r 2k -o $@

$(GDS)/ladder_divider.gds: $(VENV)/installed $(SOURCES) | $(GDS)
	$(CRUMB) prim ladder --segments 4,7,8 --unit-r 637 -o $@

$(GDS)/ladder_4x2k_ring.gds: $(VENV)/installed $(SOURCES) | $(GDS)
	$(CRUMB) prim ladder --taps 4 --r 2k --no-tap -o $(GDS)/ladder_4x2k_core.gds
	$(CRUMB) prim ring --around $(GDS)/ladder_4x2k_core.gds --kind ptap --net VSS -o $@

layouts: $(LADDER_GDS)

# drawn tap ratios of every ladder against its netlist, which LVS does not compare
check-ladders: $(LADDER_GDS)
	@status=0; for gds in $(LADDER_GDS); do echo "crumb check ladder $$gds"; \
		$(CRUMB) check ladder $$gds || status=1; done; exit $$status

# cap_cmim columns, cell:capacitance at tt
CAPCOLS := \
	capcol_400f:400f \
	capcol_113f:113f \
	capcol_942f:942f
CAPCOL_GDS := $(foreach c,$(CAPCOLS),$(GDS)/$(call field,$(c),1).gds)

define capcol_rule
$(GDS)/$(call field,$(1),1).gds: $(VENV)/installed $(SOURCES) | $(GDS)
	$(CRUMB) prim capcol --c $(call field,$(1),2) -o $$@
endef
$(foreach c,$(CAPCOLS),$(eval $(call capcol_rule,$(c))))

layouts: $(CAPCOL_GDS)

# interdigitated pairs, cell:type:finger width:fingers per side:option
PAIRS := \
	pair_nmos:nmos:2:8: \
	pair_pmos:pmos:2:8: \
	pair_nmos_cc:nmos:2:8:--common-centroid
PAIR_GDS := $(foreach p,$(PAIRS),$(GDS)/$(call field,$(p),1).gds)

define pair_rule
$(GDS)/$(call field,$(1),1).gds: $(VENV)/installed $(SOURCES) | $(GDS)
	$(CRUMB) prim pair --type $(call field,$(1),2) --w $(call field,$(1),3) \
		--fingers $(call field,$(1),4) $(call field,$(1),5) -o $$@
endef
$(foreach p,$(PAIRS),$(eval $(call pair_rule,$(p))))

# current mirrors, cell:type:ratio:finger width:fingers per unit; mirror_replica is the driver's MR1 and MR2
MIRRORS := \
	mirror_nmos_1x4:nmos:4:5:2 \
	mirror_pmos_1x4:pmos:4:5:2 \
	mirror_replica:nmos:0:5:2
MIRROR_GDS := $(foreach m,$(MIRRORS),$(GDS)/$(call field,$(m),1).gds)

define mirror_rule
$(GDS)/$(call field,$(1),1).gds: $(VENV)/installed $(SOURCES) | $(GDS)
	$(CRUMB) prim mirror --type $(call field,$(1),2) --ratio $(call field,$(1),3) \
		--w $(call field,$(1),4) --fingers $(call field,$(1),5) -o $$@
endef
$(foreach m,$(MIRRORS),$(eval $(call mirror_rule,$(m))))

layouts: $(PAIR_GDS) $(MIRROR_GDS)

# driver schematic: one merged stack per side, as crumb prim stack writes it, and the xschem netlist
DRIVER := build/driver
DRIVER_STACK := 3:5:40:merged

$(DRIVER)/driver_stack.gds: $(VENV)/installed $(SOURCES) Makefile
	$(CRUMB) prim stack --n $(call field,$(DRIVER_STACK),1) --w $(call field,$(DRIVER_STACK),2) \
		--fingers $(call field,$(DRIVER_STACK),3) --$(call field,$(DRIVER_STACK),4) -o $@

$(DRIVER)/driver.spice: xschem/driver.sch xschem/xschemrc $(wildcard xschem/*.sym) $(DRIVER)/driver_stack.gds
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' -o $(DRIVER) -N driver.sp.raw $<
	sed -e 's#^\*\* \(sch_path\|sym_path\): .*/xschem/#** \1: xschem/#' \
		-e '1a ** netlisted from xschem/driver.sch by make driver, with the stack written by crumb prim stack' \
		$(DRIVER)/driver.sp.raw > $@
	cat $(DRIVER)/driver_stack.spice >> $@
	rm -f $(DRIVER)/driver.sp.raw

# driver layout, drawn from the schematic netlist by the primitives' generators
$(DRIVER)/driver.gds: $(DRIVER)/driver.spice $(VENV)/installed $(SOURCES)
	$(CRUMB) block driver --schematic $(DRIVER)/driver.spice -o $@

driver: $(DRIVER)/driver.spice $(DRIVER)/driver.gds

# ring continuity of every ringed cell
check-rings: $(RING_GDS)
	@status=0; for gds in $(RING_GDS); do echo "crumb check ring $$gds"; \
		$(CRUMB) check ring $$gds || status=1; done; exit $$status

# the kit's antenna deck on every primitive and on the driver
check-antenna: $(STACK_GDS) $(RING_GDS) $(LADDER_GDS) $(CAPCOL_GDS) $(PAIR_GDS) $(MIRROR_GDS) $(DRIVER)/driver.gds
	$(CRUMB) check antenna $^

# the stack's gate couplings on the extracted driver, G1 to G3 and drain to G2 at most 5 fF a side
check-coupling: driver
	signoff extract signoff/driver.toml driver
	$(VENV)/bin/python -m crumb.coupling build/extracted/driver.spice

# the driver's picture and current-path table in doc/, from the built layout; the table takes its currents from
# the op and pout runs of the last sign-off run of that layout
picture: $(DRIVER)/driver.gds
	$(VENV)/bin/python -m crumb.picture $< doc/driver_layout.png

paths: $(DRIVER)/driver.gds
	$(VENV)/bin/python -m crumb.layout.paths $< --run build/signoff/driver -o doc/current_paths.rst

# bench decks netlisted from xschem; the committed copy in benches/ must equal the built one
BENCHES := cint op ac pout twotone startup
BENCH_DECKS := $(foreach b,$(BENCHES),build/benches/$(b).sp)

build/benches/%.sp: xschem/%_tb.sch xschem/driver.sch xschem/xschemrc $(wildcard xschem/*.sym)
	mkdir -p build/benches $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/benches -N $*.sp.raw $<
	sed -e 's#^\*\* \(sch_path\|sym_path\): .*/xschem/#** \1: xschem/#' \
		-e '1a ** netlisted from xschem/$*_tb.sch by make benches; edit the schematic, not this file' \
		build/benches/$*.sp.raw > $@
	rm -f build/benches/$*.sp.raw

benches: $(BENCH_DECKS)
	cp $(BENCH_DECKS) benches/

signoff: layouts driver $(BENCH_DECKS)
	status=0; signoff run signoff/prims.toml || status=1; \
		signoff run signoff/driver.toml || status=1; exit $$status

# the op bench on an "rc" extraction at every corner, checked against the Iq of the signed-off "c" run
# The check also runs after signoff sim misses a row, so that its table is printed. CORES=n limits the runs to n cores.
RC_SIM := signoff sim signoff/driver.toml -D parasitics=rc --samples 0 $(if $(CORES),-j $(CORES))
RC_REFERENCE ?= build/signoff/driver
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
check-rc: driver $(BENCH_DECKS)
	status=0; $(RC_SIM) op --corner $(CORNERS) --out build/signoff/driver_rc || status=1; \
		$(VENV)/bin/python -m crumb.rccheck --c $(RC_REFERENCE) --rc build/signoff/driver_rc || status=1; \
		exit $$status

# the op bench on "c" at every corner, the reference of check-rc in a copy that holds no signed-off run
rc-reference: driver $(BENCH_DECKS)
	signoff sim signoff/driver.toml --samples 0 $(if $(CORES),-j $(CORES)) op --corner $(CORNERS) --out build/signoff/driver_c

# every driver bench on "rc" at tt, outside CI, for the driver document
rc: driver $(BENCH_DECKS)
	$(RC_SIM) op ac pout startup twotone --corner tt --out build/signoff/driver_rc_tt

# the tests that read the last sign-off run, such as the current-path table's
check-run: $(VENV)/installed
	$(VENV)/bin/pytest -v -s -m run

test: $(VENV)/installed driver $(BENCH_DECKS)
	$(VENV)/bin/pytest -v -s -m "not run"
	$(MAKE) check-rings check-ladders check-antenna check-coupling signoff check-rc check-run

# a first result: one stack drawn into try/, outside the folders that make builds, and checked in DRC and LVS
first: $(VENV)/installed
	$(CRUMB) prim stack --n 3 --w 4 --fingers 8 --merged -o try/stack3.gds
	printf 'include = "signoff/prims.limits.toml"\nname = "first"\n[library]\ncells = ["stack3"]\nlayout = "try/{cell}.gds"\nschematic = "try/{cell}.spice"\n' \
		> try/first.toml
	signoff run try/first.toml --only drc,lvs

# every n, style and finger count at a spread of widths and gate lengths, DRC and LVS only
SIZES := build/sizes
SIZE_POINTS := 0.15:0.13 0.16:0.13 0.3:0.13 0.5:0.13 4:0.13 0.15:0.135 4:0.145 0.5:0.295
sizes: $(VENV)/installed
	rm -rf $(SIZES) && mkdir -p $(SIZES)
	cells=; for n in 1 2 3 4; do for style in merged contacted; do for f in 1 2 8; do \
		for point in $(SIZE_POINTS); do \
			w=$${point%:*}; l=$${point#*:}; \
			cell=s$${n}_$${style}_f$${f}_w$$(echo $$w | tr . p); \
			[ $$l = 0.13 ] || cell=$${cell}_l$$(echo $$l | tr . p); \
			$(CRUMB) prim stack --n $$n --w $$w --l $$l --fingers $$f --$$style -o $(SIZES)/$$cell.gds || exit 1; \
			cells="$$cells \"$$cell\","; \
		done; done; done; done; \
	printf 'include = "signoff/prims.limits.toml"\nname = "sizes"\n[library]\ncells = [%s]\nlayout = "$(SIZES)/{cell}.gds"\nschematic = "$(SIZES)/{cell}.spice"\n' \
		"$${cells%,}" > $(SIZES)/sizes.toml
	signoff run $(SIZES)/sizes.toml --only drc,lvs

clean:
	rm -rf build
