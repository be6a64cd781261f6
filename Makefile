# fdota build and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# xschem keeps only the last --tcl, so each recipe passes one. 3.4.7 names top_subckt top_is_subckt.
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
XSCHEM_TCL := set undo_type memory

NETLIST := build/netlist/fdota.spice
BENCHES := build/benches/tb_dc.spice build/benches/tb_diffloop.spice build/benches/tb_cmloop.spice \
	build/benches/tb_step.spice build/benches/tb_cmstep.spice build/benches/tb_startup.spice
# Testbenches of studies, which sign-off does not run
STUDIES := build/benches/tb_rzsweep.spice
GDS := build/layout/fdota.gds
EXTRACTED := build/signoff/fdota/netlists/fdota.spice

# The extracted block's resistors, held to keep every bench run cheap
RESISTOR_BUDGET := 3000
# Each mirror's reference, whose source the others' sources are measured from
MIRROR_REFERENCES := XMB1 XMB3 XME2A

# Device tables, as the statement of work types the command
CHAR_DEVICES := nfet_g5v0d10v5 pfet_g5v0d10v5
CHAR_ARGS := -L {0.5 1 2} -corners {tt ss ff sf fs} -temp {-40 27 125}

PLAN := build/plan/fdota.sizes
SPEC := spec/fdota.tcl

# The output, exit status and verdict (last line) of the last sign-off run
SIGNOFF_OUTPUT := build/signoff-run/output.txt
SIGNOFF_STATUS := build/signoff-run/status
VERDICT := build/signoff-run/verdict

# Run a target in a make of its own, then print the kept sign-off verdict as
# the last line. Fail when a step failed or no verdict was kept. Under make -n
# the line still runs (it calls make), so it only lists the steps there.
define verdict_last
+@if [ -n "$(findstring n,$(firstword -$(MAKEFLAGS)))" ]; then exec $(MAKE) --no-print-directory $(1); fi; \
rm -f $(VERDICT); status=0; \
$(MAKE) --no-print-directory $(1) || status=$$?; \
if [ -s $(VERDICT) ]; then cat $(VERDICT); \
else echo "make: no sign-off verdict (signoff run did not run, or stopped before its verdict line)"; status=1; fi; \
exit $$status
endef

# Every target that shares its name with a folder must stay phony.
.PHONY: all flow setup netlist layout char plots model-load plan emit emit-check signoff layout-check relation-check \
	rzsweep no-startup unit test flow-test clean

# The whole flow from a fresh clone, with the sign-off verdict last
all:
	$(call verdict_last,flow)

flow: setup char plan emit-check netlist layout signoff layout-check

setup:
	mkdir -p $(HOME)/.xschem build

netlist: $(NETLIST) $(BENCHES) $(STUDIES)

$(NETLIST): xschem/fdota.sch xschem/fdota.sym xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set top_is_subckt 1' -o build/netlist -N fdota.spice xschem/fdota.sch
	@test -s $@
	@if grep -H 'IS MISSING' $@; then rm -f $@; exit 1; fi

build/benches/%.spice: xschem/%.sch xschem/fdota.sch xschem/fdota.sym xschem/xschemrc
	@mkdir -p $(HOME)/.xschem build/benches
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o build/benches -N $*.spice $<
	@test -s $@
	@if grep -H 'IS MISSING' $@; then rm -f $@; exit 1; fi
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/benches/.spiceinit

layout: $(GDS)

$(GDS): layout/fdota.tcl $(wildcard layout/*.tcl) $(NETLIST)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fdota.tcl < /dev/null
	@test -s $@

# Build every table and its plots, and print the wall time
char:
	@start=$$(date +%s); status=0; \
	bin/nunsize char -device {$(CHAR_DEVICES)} $(CHAR_ARGS) -plot || status=$$?; \
	echo "make char: $$(( $$(date +%s) - start )) s wall, exit $$status, $$(nproc) cores"; \
	exit $$status

# Size the block from its spec and the tables, and print the wall time
plan:
	@start=$$(date +%s%N); status=0; \
	bin/nunsize plan $(SPEC) || status=$$?; \
	echo "make plan: $$(( ($$(date +%s%N) - start) / 1000000 )) ms wall, exit $$status"; \
	exit $$status

# Write the planned sizes into the schematic (a designer's step, never run by CI)
emit: plan
	bin/nunsize emit -xschem fdota

# Hold the committed schematic against a fresh plan
emit-check: plan
	bin/nunsize emit -xschem fdota -check

# Copy the plots of a fresh char run into doc
plots: char
	$(foreach device,$(CHAR_DEVICES),cp build/char/plot/$(device).png doc/char_$(device).png;)

# Time one load of section tt by .lib and by including its files, three times each
LOAD_DIR := build/model-load
LOAD_CIRCUIT := vg g 0 1.2\nvd d 0 1.65\nx1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=2\n.control\nop\nprint -i(vd)\nquit\n.endc\n.end\n
model-load:
	@mkdir -p $(LOAD_DIR)
	echo 'lappend auto_path lib; package require nunsize; puts -nonewline [nunsize::kit::corner_models tt]' \
		| tclsh > $(LOAD_DIR)/tt.spice
	printf 'load by .lib\n.lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice tt\n$(LOAD_CIRCUIT)' > $(LOAD_DIR)/lib.spice
	printf 'load by include\n.include tt.spice\n$(LOAD_CIRCUIT)' > $(LOAD_DIR)/include.spice
	@cd $(LOAD_DIR) && for run in 1 2 3; do for deck in lib include; do \
		start=$$(date +%s%N); ngspice -b $$deck.spice > $$deck.out 2>&1 || exit 1; \
		echo "model load by $$deck: $$(( ($$(date +%s%N) - start) / 1000000 )) ms wall, $$(grep -o 'i(vd) = .*' $$deck.out)"; \
	done; done

# Keep the verdict line of the sign-off run, print the wall time, and keep
# its exit status. The old verdict goes first, so that a run that stops early
# leaves none.
signoff: netlist layout
	@rm -f $(VERDICT) $(SIGNOFF_OUTPUT) $(SIGNOFF_STATUS); mkdir -p $(dir $(VERDICT)); \
	start=$$(date +%s); \
	{ signoff run signoff/fdota.toml; echo $$? > $(SIGNOFF_STATUS); } | tee $(SIGNOFF_OUTPUT); \
	status=$$(cat $(SIGNOFF_STATUS) 2> /dev/null || echo 1); \
	tail -n 1 $(SIGNOFF_OUTPUT) | grep '^SIGNOFF ' > $(VERDICT) || rm -f $(VERDICT); \
	echo "signoff run: $$(( $$(date +%s) - start )) s wall, exit $$status, $$(nproc) cores"; \
	exit $$status

# Count the extracted resistors, measure the mirrors' source voltages at tt,
# and hold the wiring's share of the static output common-mode error within
# 3 mV at every corner. It reads the netlist and the dc logs of the last
# sign-off run.
layout-check:
	@start=$$(date +%s); status=0; \
	tclsh layout/extraction.tcl count $(EXTRACTED) -budget $(RESISTOR_BUDGET) && \
	tclsh layout/extraction.tcl sources -schematic $(NETLIST) -extracted $(EXTRACTED) \
		-bench build/benches/tb_dc.spice -out build/layout-check/sources -references "$(MIRROR_REFERENCES)" && \
	tclsh layout/extraction.tcl cm -limits signoff/fdota.limits.toml -bench build/benches/tb_dc.spice \
		-signoff build/signoff/fdota/spec/dc -out build/layout-check/cm -limit 3 || status=$$?; \
	echo "make layout-check: $$(( $$(date +%s) - start )) s wall, exit $$status, $$(nproc) cores"; \
	exit $$status

# Hold the slew relation against tb_step at the worst corner, on the drawn
# schematic at every corner and on the extracted netlist of the last sign-off
# run, within 5 %
RELATION := build/relation
relation-check: netlist
	@start=$$(date +%s); status=0; mkdir -p $(RELATION); \
	corners=$$(python3 -c 'import tomllib; print(",".join(c["name"] for c in tomllib.load(open("signoff/fdota.limits.toml", "rb"))["corner"]))'); \
	signoff sim signoff/fdota.toml step --schematic -j $$(nproc) --out $(RELATION)/schematic --corner "$$corners" \
		> $(RELATION).log 2>&1 || { tail -5 $(RELATION).log; status=1; }; \
	[ $$status -ne 0 ] || bin/nunsize plan $(SPEC) -sizes $(NETLIST) -schematic -expect $(RELATION)/schematic.expect \
		> /dev/null || status=$$?; \
	for pair in $(RELATION)/schematic.expect:$(RELATION)/schematic/spec/values.csv \
			$(PLAN:.sizes=.expect):build/signoff/fdota/spec/values.csv; do \
		[ $$status -eq 0 ] || break; \
		bin/nunsize proof -expect $${pair%%:*} -values $${pair#*:} -rows slew -tolerance 5 \
			> $(RELATION)/proof.log 2>&1 || status=1; \
		grep -h '^proof\|^nunsize' $(RELATION)/proof.log; \
	done; \
	echo "make relation-check: $$(( $$(date +%s) - start )) s wall, exit $$status, $$(nproc) cores"; \
	exit $$status

# Sweep Rz of the extracted block of the last sign-off run from 0.5 to 2/gm2 at
# typical and at the worst corner of the pm row, and print the wall time
rzsweep: $(NETLIST) $(STUDIES)
	@start=$$(date +%s); status=0; \
	bin/nunsize rzsweep -corners tt_3v30_27 -worst pm || status=$$?; \
	echo "make rzsweep: $$(( $$(date +%s) - start )) s wall, exit $$status, $$(nproc) cores"; \
	exit $$status

# Run tb_startup at every corner on fdota without its start-up devices (the
# fault no_startup), on the schematic and on the extraction of its own layout,
# in a patched copy of the working tree, and print each corner's figures. A
# corner is all off when its output common mode ends over 1 V below vcm.
NO_STARTUP := build/no-startup
no-startup:
	@start=$$(date +%s); status=0; rm -rf $(NO_STARTUP); mkdir -p $(NO_STARTUP)/project; \
	corners=$$(python3 -c 'import tomllib; print(",".join(c["name"] for c in tomllib.load(open("signoff/fdota.limits.toml", "rb"))["corner"]))'); \
	rsync -a --exclude=/build --exclude=/.git ./ $(NO_STARTUP)/project/ && cd $(NO_STARTUP)/project && \
	patch -p1 --fuzz=0 --silent < tests/faults/no_startup.patch && \
	$(MAKE) --no-print-directory netlist layout > ../build.log 2>&1 || { tail -5 ../build.log; status=1; }; \
	for netlist in schematic extracted; do \
		[ $$status -eq 0 ] || break; \
		option=$$([ $$netlist = schematic ] && echo --schematic); \
		signoff sim signoff/fdota.toml startup $$option --samples 0 -j $$(nproc) --out ../$$netlist --corner "$$corners" \
			> ../$$netlist.log 2>&1 || true; \
		for corner in $$(echo $$corners | tr , ' '); do \
			line=$$(awk -v corner=$$corner -v netlist=$$netlist '$$2 == "=" { value[$$1] = $$3 } \
				END { if (!("error_mv" in value) || !("cm_error_mv" in value) || !("idd_ua" in value)) exit 1; \
					state = value["cm_error_mv"] < -1000 ? "all off" : value["error_mv"] <= 20 ? "working" : "neither"; \
					printf "no-startup: %-20s %-10s error_mv %8.2f  cm_error_mv %9.2f  idd_ua %7.2f  %s\n", \
						corner, netlist, value["error_mv"], value["cm_error_mv"], value["idd_ua"], state }' \
				../$$netlist/spec/startup/$$corner/run.log 2> /dev/null) && [ -n "$$line" ] || \
				{ line="no-startup: $$corner $$netlist: no figures"; status=1; }; \
			echo "$$line" | tee -a ../corners.txt; \
		done; \
	done; \
	for netlist in schematic extracted; do \
		[ $$status -eq 0 ] || break; \
		echo "no-startup: all off at $$(grep -c " $$netlist .*all off$$" ../corners.txt) of $$(grep -c " $$netlist " ../corners.txt) corners on the $$netlist netlist"; \
	done; \
	echo "make no-startup: $$(( $$(date +%s) - start )) s wall, exit $$status, $$(nproc) cores"; \
	exit $$status

unit: netlist char
	tclsh tests/all.tcl

# The flow with the unit tests, with the sign-off verdict last
test:
	$(call verdict_last,flow-test)

flow-test: setup char plan emit-check netlist layout unit signoff layout-check relation-check rzsweep

clean:
	rm -rf build
