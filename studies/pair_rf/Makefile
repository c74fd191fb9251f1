# RF budget of the pair: make -f studies/pair_rf/Makefile
SHELL := /bin/bash
HERE := studies/pair_rf
RUN := build/study_pair_rf
R := 10

.PHONY: budget results
budget: $(RUN)/budget_5.log $(RUN)/budget_2.5.log

$(RUN)/budget_%.log: $(HERE)/budget.sp
	@mkdir -p $(RUN)/$*
	@printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' > $(RUN)/$*/.spiceinit
	@sed -e "s#@SIZING@#$(CURDIR)/studies/sizing#; s#@FW@#$*#g; s#@R@#$(R)#g" $< > $(RUN)/$*/run.sp
	@cd $(RUN)/$* && ngspice -b run.sp > run.out 2>&1 && grep -q '^job done' run.out
	@grep '^budget' $(RUN)/$*/run.out > $@

results: budget
	cat $(RUN)/budget_5.log $(RUN)/budget_2.5.log > $(HERE)/results/budget.txt

# The report's eight cells, RF form and plain at the self-mixer's sizes and at the 5 um fingers
# of the sizing point, through signoff with the rf bench: make -f studies/pair_rf/Makefile rf8
CELLS8 := n24:nfet:2.5:24:abba p36:pfet:2.5:36:abba n12:nfet:5:12:abba p18:pfet:5:18:abab
RF8 := $(RUN)/rf8

.PHONY: rf8
rf8:
	@rm -rf $(RF8) && mkdir -p $(RF8)
	@set -e; cells=""; for spec in $(CELLS8); do \
	  IFS=: read name device w fingers pattern <<< "$$spec"; \
	  for rf in 1 0; do \
	    cell=rf8_$${name}_rf$$rf; cells="$$cells $$cell:$$device"; \
	    tclsh lib/generate.tcl pair $$cell $(RF8) device=$$device w=$$w l=0.35 fingers=$$fingers \
	      pattern=$$pattern dummies=2 ring=1 rf=$$rf > /dev/null; \
	  done; \
	done; \
	{ echo 'include = "signoff/primitives.limits.toml"'; echo 'name = "study-pair-rf8"'; echo '[library]'; \
	  printf 'cells = ['; for c in $$cells; do printf '"%s", ' $${c%%:*}; done; echo ']'; \
	  echo 'layout = "$(RF8)/gds/{cell}.gds"'; echo 'schematic = "$(RF8)/netlist/{cell}.spice"'; \
	  for c in $$cells; do cell=$${c%%:*}; device=$${c##*:}; \
	    printf '[[cell]]\nname = "%s"\nparasitics = "rc"\n' $$cell; \
	    printf '[[bench]]\nname = "rf_%s"\ncommand = "bash bench/pair_rf.sh %s %s"\ncell = "%s"\n' $$cell $$cell $$device $$cell; \
	    printf '[[spec]]\nname = "gate_%s"\nfigure = "rf_%s.r_gate_ohm"\nstretch = true\n' $$cell $$cell; \
	  done; } > $(RF8)/rf8.toml
	signoff run $(RF8)/rf8.toml > $(RF8)/signoff.out 2>&1 || true
	@grep -E '^(PASS|FAIL)  (drc|lvs)' $(RF8)/signoff.out
	@for log in build/signoff/study-pair-rf8/spec/rf_*/tt/pair_rf.log; do \
	  cell=$$(basename $$(dirname $$(dirname $$log))); \
	  echo "$${cell#rf_} $$(grep -E '^[a-z_]+ = ' $$log | awk '{printf "%s=%s ", $$1, $$3}')"; \
	done > $(HERE)/results/rf8.txt
	@cat $(HERE)/results/rf8.txt

# Loss elements of the self-mixer's candidate sizes, as a table for the sizing study's deck
# (studies/sizing/results/losses.csv): make -f studies/pair_rf/Makefile sizes
# Pairs as device:width per device (um):finger (um):pattern, abba from 56 um of device
SIZE_PAIRS := nfet:30:2.5:abab nfet:30:5:abab nfet:60:2.5:abba nfet:60:5:abba \
              pfet:45:2.5:abab pfet:90:2.5:abba pfet:90:5:abab
# 45 um at 5 um is 9 fingers, and 18 fingers cannot be abba; the generator must refuse both
SIZE_REFUSED := pfet:45:5:abab pfet:90:5:abba
# MIM arrays as C (pF):size:units:rows
SIZE_CAPS := 0.625:8.69:4:2 0.75:9.53:4:2 0.875:10.35:4:2 2.0:22.485:2:1 3.0:27.235:2:1 4.0:22.21:4:2
SIZES := $(RUN)/sizes
SIZES_NAME := study-pair-sizes
SIZES_SIGNOFF := build/signoff/$(SIZES_NAME)
CPUS := 2,3
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

fields = $(subst :, ,$1)
pair_cell = sz_$(word 1,$(call fields,$1))_w$(word 2,$(call fields,$1))_f$(subst .,p,$(word 3,$(call fields,$1)))
cap_cell = sz_mim_c$(subst .,p,$(word 1,$(call fields,$1)))
SIZE_PAIR_CELLS := $(foreach spec,$(SIZE_PAIRS),$(call pair_cell,$(spec)))
SIZE_CAP_CELLS := $(foreach spec,$(SIZE_CAPS),$(call cap_cell,$(spec)))
PORT_LOGS := $(foreach cell,$(SIZE_PAIR_CELLS),$(SIZES)/ports/$(cell).ext.log $(SIZES)/ports/$(cell).sch.log)

# Every row is a stretch row, so signoff's spec check reports that nothing binds and its
# verdict is FAIL. losses.py reads DRC, LVS and extraction per cell from report.json.
.PHONY: sizes
sizes:
	@test -f "$(KIT_LIB)" || { echo "sizes: no kit library $(KIT_LIB)" >&2; exit 1; }
	@rm -rf $(SIZES) && mkdir -p $(SIZES)/ports
	@set -e; for entry in $(foreach spec,$(SIZE_PAIRS),$(call pair_cell,$(spec)):$(spec)); do \
	  IFS=: read cell device width finger pattern <<< "$$entry"; \
	  fingers=$$(awk -v w=$$width -v f=$$finger 'BEGIN {n = w / f; if (n != int(n)) exit 1; print n}'); \
	  tclsh lib/generate.tcl pair $$cell $(SIZES) device=$$device w=$$finger l=0.35 fingers=$$fingers \
	    pattern=$$pattern dummies=2 ring=1 rf=1 > /dev/null; \
	done; \
	for entry in $(foreach spec,$(SIZE_CAPS),$(call cap_cell,$(spec)):$(spec)); do \
	  IFS=: read cell farads size units rows <<< "$$entry"; \
	  tclsh lib/generate.tcl caparray $$cell $(SIZES) size=$$size units=$$units rows=$$rows > /dev/null; \
	done
	@set -eo pipefail; for spec in $(SIZE_REFUSED); do \
	  IFS=: read device width finger pattern <<< "$$spec"; \
	  fingers=$$(awk -v w=$$width -v f=$$finger 'BEGIN {print w / f}'); \
	  if tclsh lib/generate.tcl pair sz_refused $(SIZES)/refused device=$$device w=$$finger l=0.35 \
	       fingers=$$fingers pattern=$$pattern dummies=2 ring=1 rf=1 > /dev/null 2> $(SIZES)/refused.err; then \
	    echo "sizes: $$spec was drawn, but the table leaves it out as refused" >&2; exit 1; \
	  fi; \
	  grep -q '^cravet: parameter' $(SIZES)/refused.err || { cat $(SIZES)/refused.err >&2; exit 1; }; \
	  echo "$$spec: $$(cat $(SIZES)/refused.err)"; \
	done | tee $(SIZES)/refused.txt
	@{ echo 'include = "signoff/primitives.limits.toml"'; echo 'name = "$(SIZES_NAME)"'; echo '[library]'; \
	  printf 'cells = ['; for cell in $(SIZE_PAIR_CELLS) $(SIZE_CAP_CELLS); do printf '"%s", ' $$cell; done; echo ']'; \
	  echo 'layout = "$(SIZES)/gds/{cell}.gds"'; echo 'schematic = "$(SIZES)/netlist/{cell}.spice"'; \
	  for cell in $(SIZE_CAP_CELLS); do printf '[[cell]]\nname = "%s"\nparasitics = "c"\n' $$cell; done; \
	  for entry in $(foreach spec,$(SIZE_PAIRS),$(call pair_cell,$(spec)):$(spec)); do \
	    IFS=: read cell device rest <<< "$$entry"; \
	    printf '[[cell]]\nname = "%s"\nparasitics = "rc"\n' $$cell; \
	    printf '[[bench]]\nname = "rf_%s"\ncommand = "bash bench/pair_rf.sh %s %s"\ncell = "%s"\n' $$cell $$cell $$device $$cell; \
	    printf '[[spec]]\nname = "gate_%s"\nfigure = "rf_%s.r_gate_ohm"\nstretch = true\n' $$cell $$cell; \
	  done; } > $(SIZES)/sizes.toml
	@start=$$(date +%s.%N); \
	taskset -c $(CPUS) signoff run $(SIZES)/sizes.toml > $(SIZES)/signoff.out 2>&1 || true; \
	awk -v a=$$start -v b=$$(date +%s.%N) 'BEGIN {printf "%.0f\n", b - a}' > $(SIZES)/signoff.seconds
	@grep -E '^(PASS|FAIL|ERROR) +(drc|lvs|pex) ' $(SIZES)/signoff.out; echo "signoff: $$(cat $(SIZES)/signoff.seconds) s"
	@taskset -c $(CPUS) $(MAKE) --no-print-directory -f $(HERE)/Makefile -j2 $(PORT_LOGS) $(STEP_LOGS)
	@set -o pipefail; run=sizes@$$(git rev-parse --short HEAD); \
	git diff --quiet HEAD -- lib bench $(HERE) signoff/primitives.limits.toml || run=$$run-dirty; \
	python3 $(HERE)/losses.py --config $(SIZES)/sizes.toml --signoff $(SIZES_SIGNOFF) --ports $(SIZES)/minus --ports $(SIZES)/plus \
	  --run $$run --out studies/sizing/results/losses.csv \
	  $(foreach spec,$(SIZE_PAIRS),pair:$(call pair_cell,$(spec)):$(word 1,$(call fields,$(spec))):$(word 2,$(call fields,$(spec))):$(word 3,$(call fields,$(spec)))) \
	  $(foreach spec,$(SIZE_CAPS),mim:$(call cap_cell,$(spec)):$(word 1,$(call fields,$(spec)))) \
	  | tee $(SIZES)/losses.out

# One pair's port capacitances, on its extraction (ext) or on the generator's netlist (sch), as
# $* = CELL.FORM, with the drains $1 V off the bench's bias
define port_deck
@cell=$(basename $*); form=$(subst .,,$(suffix $*)); \
case $$form in ext) netlist=$(CURDIR)/$(SIZES_SIGNOFF)/netlists/$$cell.spice ;; \
  sch) netlist=$(CURDIR)/$(SIZES)/netlist/$$cell.spice ;; *) echo "no form $$form" >&2; exit 1 ;; esac; \
case $$cell in *_nfet_*) nmos=1 ;; *) nmos=0 ;; esac; \
test -f $$netlist || { echo "ports: no netlist $$netlist" >&2; exit 1; }; \
mkdir -p $(@D)/$*; \
printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' > $(@D)/$*/.spiceinit; \
sed -e "s#@LIB@#$(KIT_LIB)#; s#@NETLIST@#$$netlist#; s#@CELL@#$$cell#g; s#@NMOS@#$$nmos#; s#@DV@#$1#" \
  $(HERE)/ports.sp > $(@D)/$*/ports.sp; \
cd $(@D)/$* && ngspice -b ports.sp > run.out 2>&1 && grep -q '^ports done' run.out \
  || { echo "ports: ngspice failed on $(@D)/$*/ports.sp" >&2; exit 1; }; \
cp run.out ../$*.log
endef

$(SIZES)/ports/%.log:
	$(call port_deck,0)

$(SIZES)/minus/%.log:
	$(call port_deck,-1e-3)

$(SIZES)/plus/%.log:
	$(call port_deck,1e-3)

# The kit's lvt models change their drain and source capacitance in a step at Vds = 0, and
# the bench's bias sits on it. This reads the ports of run sizes again with the drains 1 mV
# below and above the bias: make -f studies/pair_rf/Makefile sizes-step (after sizes)
STEP_LOGS := $(subst /ports/,/minus/,$(PORT_LOGS)) $(subst /ports/,/plus/,$(PORT_LOGS))

.PHONY: sizes-step
sizes-step:
	@for log in $(PORT_LOGS); do test -f $$log || { echo "sizes-step: no $$log, run target sizes first" >&2; exit 1; }; done
	@rm -rf $(SIZES)/minus $(SIZES)/plus
	@taskset -c $(CPUS) $(MAKE) --no-print-directory -f $(HERE)/Makefile -j2 $(STEP_LOGS)
	@set -eo pipefail; \
	echo "cell port ext_0 sch_0 wiring_0 ext_minus sch_minus wiring_minus ext_plus sch_plus wiring_plus (fF)"; \
	for cell in $(SIZE_PAIR_CELLS); do \
	  for port in ga da s; do \
	    printf '%s %s' $$cell $$port; \
	    for bias in ports minus plus; do \
	      for form in ext sch; do \
	        value=$$(awk -v name=c_$${port}_ff '$$1 == name && $$2 == "=" {print $$3}' $(SIZES)/$$bias/$$cell.$$form.log); \
	        [ -n "$$value" ] || { echo "sizes-step: no c_$${port}_ff in $(SIZES)/$$bias/$$cell.$$form.log" >&2; exit 1; }; \
	        eval $$form=$$value; \
	      done; \
	      awk -v e=$$ext -v s=$$sch 'BEGIN {printf " %.2f %.2f %.2f", e, s, e - s}'; \
	    done; \
	    echo; \
	  done; \
	done | tee $(HERE)/results/ports_step.txt
