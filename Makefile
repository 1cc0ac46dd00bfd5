PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: test function pytest layout layout-png antenna wide-space signoff crossings records clean docs

function: layout
	signoff sim signoff/tia.toml func --corner tt

# every configuration runs even when one fails, and the pending list is always printed
test: pytest layout antenna wide-space
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn cells tia_core and tia_hpbuf
layout:
	$(KLAYOUT) -r layout/tia_layout.py -rd out=build/layout

# the kit's antenna rules, which signoff does not run
antenna: layout
	@for cell in tia_core tia_hpbuf; do \
		$(PYTHON) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/layout/$$cell.gds \
			--topcell=$$cell --antenna_only --run_dir=build/antenna/$$cell > build/antenna-$$cell.log 2>&1 \
			|| { echo "antenna: $$cell fails, see build/antenna-$$cell.log"; exit 1; }; \
		echo "antenna: $$cell passes"; \
	done

# the kit's space rules beside wide metal (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck does
# not flag between two wide lines
wide-space: layout
	$(KLAYOUT) -r layout/wide_space.py -rd gds=build/layout

# the layout pictures in doc/, drawn from that GDS
layout-png: layout
	$(KLAYOUT) -r layout/png.py -rd gds=build/layout -rd png=doc

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# crossed corners that the specification's ranges allow, outside CI and the pending list
crossings: layout
	signoff run benches/crossings.toml -j 3

# the model's long records (THD against amplitude, trim curve, noise) into doc/records.rst; LABEL names the commit
records: layout
	@test -n "$(LABEL)" || { echo 'make records LABEL="..." names the commit'; exit 1; }
	$(PYTHON) benches/records.py "$(LABEL)"

clean:
	rm -rf build

# plots and the README's results table from the last signoff run; LABEL names that run
docs:
	@test -n "$(LABEL)" || { echo 'make docs LABEL="..." names the run'; exit 1; }
	$(PYTHON) doc/plots.py "$(LABEL)"
	$(PYTHON) doc/results.py tia "$(LABEL)"
	$(PYTHON) doc/review_figures.py "$(LABEL)"
	$(PYTHON) doc/datasheet.py tia "$(LABEL)"
