# ----------------------------------------------------------------------------
# Makefile  liatrio build, tests and main job
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := xschem/xschemrc
KIT_RC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS    := bias ldo ring band_bank lc_tank x3_buffer w0_squarer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# a failed recipe never leaves its target behind
.DELETE_ON_ERROR:

.PHONY: build kit
build: $(NETLISTS)

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is empty"; exit 1; }
	@test -f "$(KIT_RC)" || { echo "no $(PDK) kit under PDK_ROOT=$(PDK_ROOT) ($(KIT_RC) is missing)"; exit 1; }
	@echo "kit: $(PDK_ROOT)/$(PDK)"

# xschem exits 0 on a missing symbol, so the netlist is checked for the
# subckt line and for its missing-symbol marker
build/netlist/%.spice: xschem/%.sch xschem/%.sym | kit
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol"; rm -f $@; exit 1; }

build/netlist/band_bank.spice: xschem/band_bank.tcl

# ---------------------------------------------------------------- model
.PHONY: model
model: build/model/liatrio.osdi

build/model/liatrio.osdi: model/liatrio.va
	@mkdir -p build/model
	openvaf model/liatrio.va -o build/model/liatrio.osdi

# ---------------------------------------------------------------- tests
.PHONY: test check
test:
	tclsh tests/all.tcl

check: build layout rules test

# ---------------------------------------------------------------- main job
# The whole macro at the typical corner, nominal devices only
.PHONY: lo
lo: build layout
	@echo "lo bench at typ, ring and band bank extracted, about 2 minutes on one core"
	signoff sim signoff/liatrio.toml lo --corner typ --samples 0 \
	  --out build/signoff/lo_typ > build/lo_typ.log
	@tclsh tcl/summary.tcl build/signoff/lo_typ lo typ

# ---------------------------------------------------------------- sweeps
# Single benches at one corner, for design work: make sim BENCH=tune CORNER=slow_cold
BENCH  ?= lo
CORNER ?= typ
.PHONY: sim
sim: build layout
	signoff sim signoff/liatrio.toml $(BENCH) --corner $(CORNER) --samples 0 \
	  --out build/signoff/sim_$(BENCH)_$(CORNER)

.PHONY: clean
clean:
	rm -rf build

# The ring's own dF3/dVCORE on a forced VCORE, outside CI
.PHONY: ring_vcore
ring_vcore: build layout
	signoff sim signoff/liatrio.toml ring_vcore --corner $(CORNER) --samples 0 \
	  --out build/signoff/ring_vcore_$(CORNER)

# x3 at every band code, VCTRL 0.5 V, outside CI
.PHONY: band_plan
band_plan: build layout
	signoff sim signoff/liatrio.toml band_plan --corner $(CORNER) --samples 0 \
	  --out build/signoff/band_plan_$(CORNER)
	@grep -h '^band_plan_code' build/signoff/band_plan_$(CORNER)/spec/band_plan/*/run.log

# Kit divide-by-2 toggle rate at slow_cold, outside CI
.PHONY: divider
divider: kit
	@mkdir -p build/sweeps
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sweeps/
	cd build/sweeps && ngspice -b ../../sweeps/divider_toggle.sp | grep '^clock'

# Tank inductor Q at 610, 915 and 1220 MHz, outside CI
.PHONY: inductor
inductor:
	@mkdir -p build/sweeps
	cd build/sweeps && ngspice -b ../../sweeps/inductor_q.sp | grep -A5 '^Index'

# Records of the model, outside CI: x3 and amplitude of every band code
# against VCTRL, and the spurs against imbalance, at every corner that the
# model bench of a sign-off run fitted
RUN ?= build/signoff/liatrio/spec
.PHONY: records
records: model
	tclsh scripts/model_records.tcl $(RUN)/model build/model/liatrio.osdi build/records

# Datasheet plots from a whole sign-off run (needs gnuplot)
.PHONY: plots
plots: records
	tclsh scripts/plots.tcl $(RUN) build/records doc/img

# ---------------------------------------------------------------- crossings
# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI: tune for the ring and bank, lo for the buffer and squarers,
# ldo_loop and release for the LDO and bias. The cases are corners of a
# configuration written under build/, so CI never sees them. Each case runs
# its benches one at a time, and make -j6 crossings runs the cases side by
# side. CROSSING_NETLIST=--schematic keeps the drawn cells as schematics.
CROSSING_BENCHES := tune lo ldo_loop release
CROSSING_NETLIST ?=

# name, process, VDD and VDDD, temperature, passives, bipolars
CROSSING_CORNERS := ss_cold_high:ss:1.32:-40:wcs:wcs \
                    ff_hot_low:ff:1.14:85:bcs:bcs \
                    ss_cold_bcs:ss:1.14:-40:bcs:wcs \
                    ff_hot_wcs:ff:1.32:85:wcs:bcs \
                    ss_hot_wcs:ss:1.14:85:wcs:wcs \
                    ff_cold_bcs:ff:1.32:-40:bcs:bcs
CROSSINGS := $(foreach corner,$(CROSSING_CORNERS),$(firstword $(subst :, ,$(corner))))

.PHONY: crossings
crossings: $(CROSSINGS:%=crossing-%)
	@cat $(CROSSINGS:%=build/sweeps/crossing_%.txt)
	@! grep -q ' failed: ' $(CROSSINGS:%=build/sweeps/crossing_%.txt)

build/sweeps/crossings.toml: Makefile
	@mkdir -p build/sweeps
	@echo 'include = "signoff/liatrio.toml"' > $@
	@for corner in $(CROSSING_CORNERS); do \
	  set -- $$(echo $$corner | tr : ' '); \
	  printf '\n[[corner]]\nname    = "%s"\nprocess = "%s"\nvdd     = %s\ntemp    = %s\n' $$1 $$2 $$3 $$4; \
	  printf 'res     = "%s"\ncap     = "%s"\nhbt     = "%s"\nparams  = {vddd = %s}\n' $$5 $$5 $$6 $$3; \
	done >> $@

# signoff sim exits non-zero on a missed row as well as on a failed run, so
# its status decides the case and its row lines are kept for the table.
crossing-%: build/sweeps/crossings.toml build layout
	@rm -f build/sweeps/crossing_$*.txt
	@for bench in $(CROSSING_BENCHES); do \
	  log=build/sweeps/crossing_$*_$$bench.log; \
	  signoff sim $< $$bench --corner $* --samples 0 $(CROSSING_NETLIST) \
	    --out build/signoff/crossing_$*_$$bench > $$log 2>&1; \
	  status=$$?; \
	  sed -n "s/^row \([^,]*\), /$* $$bench \1 /p" $$log >> build/sweeps/crossing_$*.txt; \
	  test $$status -eq 0 || echo "$* $$bench failed: signoff sim exit $$status, see $$log" >> build/sweeps/crossing_$*.txt; \
	done

# ---------------------------------------------------------------- mismatch
# Fixed-seed mismatch at typ, outside CI, release bench first (EN step
# alone, the order that the threshold row judges). The lo sample
# count is what 30 minutes on 8 cores allow with the core extracted (100
# samples took 13164 CPU s on commit 52b063c). Every sample must print its
# figures, or the spread fails.
MISMATCH_RELEASE_SAMPLES ?= 50
MISMATCH_LO_SAMPLES      ?= 100
MISMATCH_CORES           ?= 8

.PHONY: mismatch
mismatch: build layout
	@mkdir -p build/sweeps
	@status=0; \
	for bench in release lo; do \
	  samples=$$(test $$bench = lo && echo $(MISMATCH_LO_SAMPLES) || echo $(MISMATCH_RELEASE_SAMPLES)); \
	  log=build/sweeps/mismatch_$$bench.log; \
	  echo "$$bench at typ, $$samples samples"; \
	  signoff sim signoff/liatrio.toml $$bench --corner typ --samples $$samples \
	    -j $(MISMATCH_CORES) --out build/signoff/mismatch_$$bench > $$log 2>&1 || status=1; \
	  grep '^row' $$log; \
	  case $$bench in \
	    release) figures="vcore_release_v:min en_step_vcore_v:min" ;; \
	    lo)      figures="spur610_dbc:max spur1220_dbc:max duty_pct:50 amplitude_mvpp:min lock_mhz:915" ;; \
	  esac; \
	  tclsh tcl/spread.tcl build/signoff/mismatch_$$bench/spec/$$bench $$figures || status=1; \
	done; \
	exit $$status

# Tuning current of the bias block alone, and VCORE of the LDO with the
# bias at the lock point's VCTRL, against VDD, outside CI
BIAS_CORNERS := typ:mos_tt:res_typ:cap_typ:27 slow_cold:mos_ss:res_wcs:cap_wcs:-40 \
                fast_hot:mos_ff:res_bcs:cap_bcs:85
.PHONY: bias-supply
bias-supply: build/netlist/bias.spice build/netlist/ldo.spice
	@for corner in $(BIAS_CORNERS); do \
	  set -- $$(echo $$corner | tr : ' '); \
	  dir=build/sweeps/bias_$$1; mkdir -p $$dir; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
	  printf '.lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n.lib cornerCAP.lib %s\n.temp %s\n' \
	    $$2 $$3 $$4 $$5 > $$dir/corner.inc; \
	  (cd $$dir && ngspice -b ../../../sweeps/bias_supply.sp > run.log 2>&1); \
	  grep -c '^tuning current' $$dir/run.log | grep -qx 3 || { echo "$$1: bias sweep failed, see $$dir/run.log"; exit 1; }; \
	  grep '^tuning current' $$dir/run.log | sed "s/^/$$1: /"; \
	  (cd $$dir && ngspice -b ../../../sweeps/ldo_line.sp > line.log 2>&1); \
	  grep -q '^line regulation' $$dir/line.log || { echo "$$1: line sweep failed, see $$dir/line.log"; exit 1; }; \
	  grep '^line regulation' $$dir/line.log | sed "s/^/$$1: /"; \
	done

# ---------------------------------------------------------------- layout
# Ring core and band bank drawn by Magic from layout/*.tcl. Magic ends a
# failed script quietly, so its log is searched for Tcl errors.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/ring.gds build/layout/band_bank.gds

.PHONY: layout layout-images
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@! grep -q "invalid command\|can't read\|^Error\|expected" build/layout/$*.log || { echo "magic failed on $*, see build/layout/$*.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/band_bank.gds: xschem/band_bank.tcl

# LU.b and the wide-metal spacing rules, which the kit's deck leaves out
.PHONY: rules
rules: $(LAYOUTS)
	tclsh layout/rules.tcl $(LAYOUTS)

# Route estimates between the placed cells, written to spice/
.PHONY: routes
routes: $(LAYOUTS) layout/routes.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/routes.tcl < /dev/null > routes.log 2>&1
	@! grep -q "invalid command\|can't read\|^Error\|expected" build/layout/routes.log || { echo "magic failed on routes, see build/layout/routes.log"; exit 1; }
	@grep -q '^\.ends liatrio_core_routes' spice/liatrio_core_routes.spice || { echo "routes wrote no netlist"; exit 1; }
	@grep '^route ' build/layout/routes.log

# Datasheet pictures of the drawn cells
layout-images: doc/img/ring_layout.png doc/img/band_bank_layout.png

doc/img/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd PDK_ROOT=$(PDK_ROOT) -r layout/png.py
