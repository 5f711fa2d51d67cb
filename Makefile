# sousplit build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := sousplit_core sousplit_ldo sousplit_buffer sousplit_bias
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG := signoff/sousplit.toml

.PHONY: all netlists layout layout-png sim signoff test pydeps gm kvco buffer-admittance coil plots crossings characteristics rc-record clean

PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/sousplit_core.gds

all: netlists layout

netlists: $(NETLISTS)

# xschem needs a settings folder in HOME, and undo in memory when many runs start at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Magic draws the core with the kit's generators; the resistor marker layers are added afterwards
layout: $(LAYOUT)

$(LAYOUT): layout/sousplit_core.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sousplit_core.tcl > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS, see build/layout/magic.log"; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py $@

# picture of the drawn core for the datasheet, made from the GDS by layout/plot_layout.py
layout-png: $(LAYOUT)
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/core_layout.png

sim: all
	signoff sim $(CONFIG) vco --corner tt

# the model bench of the sign-off imports numpy and scipy
pydeps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

signoff: all pydeps
	signoff run $(CONFIG)

clean:
	rm -rf build

buffer-admittance: build/sousplit_buffer.spice
	python3 scripts/buffer_admittance.py

# the core as extracted by its own configuration, with wire resistance
gm: all
	signoff extract signoff/sousplit_core.toml sousplit_core
	python3 scripts/gm.py

# Slow: the tuning curve of the extracted core at every corner, outside CI
kvco: all
	python3 scripts/kvco.py

# Slow: the tuning ends at tt with the core extracted rc and c, side by side, outside CI
rc-record: all
	python3 scripts/rc_record.py

test: pydeps
	python3 -m pytest -q tests

coil:
	@mkdir -p build
	cd benches && ngspice -b coil_ac.sp > ../build/coil_ac.log 2>&1
	{ echo "# Tank coil"; echo; echo "Made by make coil (benches/coil_ac.sp, .ac at 24 GHz) from the coil model, which holds the winding and the core's estimated pin leads. gain is the open-circuit differential voltage at the winding's gate ends over that at its drain taps, gain_pins the same ratio at the core's pins with the leads, lhalf_ph the inductance of each half seen from the gate-end pins (pH), and q the differential Q there."; echo; \
	  grep -E '^(gain|gain_pins|lhalf_ph|q) =' build/coil_ac.log | sed 's/^/    /'; } > doc/coil.md
	@test $$(grep -c ' = ' doc/coil.md) -eq 4 || { echo "coil run printed no figures"; exit 1; }

plots: all
	python3 scripts/plots.py

# Slow: each block's shortest bench at the crossed corners, outside CI
crossings: all
	python3 scripts/crossings.py

# The datasheet's characteristics from the last whole sign-off runs of both configurations
characteristics:
	python3 scripts/characteristics.py build/signoff/sousplit/spec/values.csv build/signoff/sousplit_core/spec/values.csv
