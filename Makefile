# ring-proctor front door.
#   make reference              all labs, short form, default kit, verdict table
#   make labN KIT=.. [FORM=short|full] [DESIGN=x.sch] [VIEW=schematic|pex]
#   make spec                   the specification table
#   make unmet                  the unmet list: every figure, part and fault of the brief not yet met
#   make faults [KIT=..] [SET=ci]  plant every fault (SET=ci: on its CI kits); fails unless each is caught
#   make test                   what CI runs
KIT    ?= sky130A
FORM   ?= short
DESIGN ?=
VIEW   ?=
RUN    ?=
export PDK_ROOT ?= /opt/pdk

LABS := $(sort $(notdir $(wildcard labs/lab[0-9])))
TCL  := tclsh
ARGS  = KIT=$(KIT) FORM=$(FORM) DESIGN=$(DESIGN) VIEW=$(VIEW) RUN=$(RUN)

.PHONY: setup reference spec unmet faults test clean $(LABS)

setup:
	@bash setup/install.sh

$(LABS): setup
	$(TCL) labs/$@/lab.tcl $(ARGS)

reference: setup
	$(TCL) bin/reference.tcl KIT=$(KIT) FORM=$(FORM)

spec:
	@$(TCL) bin/spec.tcl

unmet:
	@$(TCL) bin/unmet.tcl

faults: setup
	$(TCL) bin/faults.tcl $(if $(filter command line,$(origin KIT)),KIT=$(KIT)) $(if $(SET),SET=$(SET))

test: setup
	$(TCL) tests/all.tcl

clean:
	rm -rf build
