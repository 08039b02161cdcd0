export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all build tables size layout views test signoff clean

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

test:
	$(TCLSH) tests/all.tcl

signoff:
	signoff run signoff/lna.toml

clean:
	rm -rf build
