# ring-proctor front door.
#   make reference              all labs, short form, default kit, verdict table
#   make labN KIT=.. [FORM=short|full] [OPTION=value ...]  every option of the lab (its rp::options list)
#   make spec                   the specification table
#   make unmet                  the unmet list: every figure, part and fault of the lab-set specification not yet met
#   make faults [KIT=..] [SET=ci] [ONLY=name]  plant every fault (SET=ci: on its CI kits; KIT= not given: every kit); fails unless each is caught
#   make test                   what CI runs
KIT    ?= sky130A
FORM   ?= short
export PDK_ROOT ?= /opt/pdk

LABS := $(sort $(notdir $(wildcard labs/lab[0-9])))
TCL  := tclsh

# Every variable given on make's command line reaches the script as KEY=VALUE
# (labs, reference, faults, spec, unmet), and the script's own option list
# (rp::options) takes a known one and refuses any other by name (BAD_INPUT): none
# is dropped here, so none is silently ignored. Variables that make sets itself
# (MAKEFLAGS, CURDIR ..) or takes from the environment are not of 'command line'
# origin and never passed. Not passed either, though given: this file's own
# variables, make's SHELL and MAKEFLAGS, and the runner's settings RP_* (RP_JOBS ..),
# which reach the script's environment (make exports every command-line variable).
# Each KEY=VALUE word is quoted for the shell.
NOT_OPTIONS := TCL LABS PDK_ROOT SHELL MAKEFLAGS MAKEFILES RP_%
GIVEN  = $(foreach v,$(filter-out $(NOT_OPTIONS),$(.VARIABLES)),$(if $(filter command line,$(origin $(v))),$(v)))
quote  = '$(subst ','\'',$(1))'
pass   = $(foreach v,$(1),$(call quote,$(v)=$($(v))))
# a lab and the reference flow: KIT and FORM always (their defaults above), then the rest
ARGS   = $(call pass,KIT FORM $(filter-out KIT FORM,$(GIVEN)))

.PHONY: setup reference spec unmet faults test clean $(LABS)

setup:
	@bash setup/install.sh

$(LABS): setup
	$(TCL) labs/$@/lab.tcl $(ARGS)

reference: setup
	$(TCL) bin/reference.tcl $(ARGS)

spec:
	@$(TCL) bin/spec.tcl $(call pass,$(GIVEN))

unmet:
	@$(TCL) bin/unmet.tcl $(call pass,$(GIVEN))

faults: setup
	$(TCL) bin/faults.tcl $(call pass,$(GIVEN))

test: setup
	$(TCL) tests/all.tcl

clean:
	rm -rf build
