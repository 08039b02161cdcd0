export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

TCLSH ?= tclsh
MAGIC ?= magic
KLAYOUT ?= klayout
XSCHEM ?= xschem
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
KLAYOUT_TECH = $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech
CELL ?= lna_stage1

.PHONY: all build tables size layout views test signoff wires clean xschem magic klayout

all: build

build: tables size layout

tables:
	$(TCLSH) design/tables.tcl

size:
	$(TCLSH) design/lna.tcl

layout: size
	mkdir -p build/mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lna.tcl </dev/null

views:
	cp build/tables/*.tsv tables/
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	mkdir -p benches
	cp build/benches/*.sp benches/

test:
	$(TCLSH) tests/all.tcl

signoff:
	signoff run signoff/lna.toml

wires:
	$(TCLSH) design/wires.tcl

clean:
	rm -rf build

# viewers, on what `make build` left
xschem:
	cd build/xschem && $(XSCHEM) --rcfile $(XSCHEMRC) $(CELL).sch

magic:
	cd build/mag && $(MAGIC) -rcfile $(MAGICRC) $(CELL)

klayout:
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout $(KLAYOUT) -nn $(KLAYOUT_TECH)/sg13g2.lyt -l $(KLAYOUT_TECH)/sg13g2.lyp build/gds/$(CELL).gds
