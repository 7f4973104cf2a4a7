# domsaw make targets
PYTHON ?= python3
CORNER ?= tt
RECORDS ?= build/records

.PHONY: test loop model autozero signoff sizing behavioural long-tree crossings block extra-benches logic fits

# install the Python packages that the benches and tests import
PIP = $(PYTHON) -m pip install --quiet --disable-pip-version-check

test:
	$(PIP) numpy scipy matplotlib pytest cocotb
	$(PYTHON) -m pytest -q

# domsaw_ctrl around the model's core at every corner's fit, and its reset test
logic:
	$(PIP) numpy scipy cocotb
	$(PYTHON) benches/logic.py

# the model's fit at each corner, kept in tests/cases/fits for the logic bench; the files are generated
# by this target and committed with it
FITS = $(addprefix tests/cases/fits/,$(addsuffix .json,$(CORNERS)))

fits:
	$(PIP) numpy scipy matplotlib
	$(MAKE) -B $(FITS)

tests/cases/fits/%.json:
	$(PYTHON) model/fit_file.py --corner $* --out $@

loop:
	$(PIP) numpy scipy matplotlib
	$(PYTHON) model/run.py loop --corner $(CORNER)

# model fitted at a corner, with its figures and the codes of the logic's calibration
model:
	$(PIP) numpy scipy matplotlib
	$(PYTHON) model/run.py model --corner $(CORNER)

# offset auto-zero with the detector pairs 3 sigma apart, then without offsets
autozero:
	$(PIP) numpy
	$(PYTHON) benches/autozero.py --corner $(CORNER)

# one development deck of benches/blocks, for example make block DECK=dcc_tb CORNER=ss_cold
block:
	$(PYTHON) benches/blocks/run.py $(DECK) --corner $(CORNER)

signoff:
	signoff run signoff/domsaw.toml

# benches that no specification row reads: the offset steps at every corner and the auto-zero
# with a 3-sigma detector offset at tt, one process each
CORNERS = tt ss ss_cold ff ff_cold
EXTRA = $(addprefix outbuf-,$(CORNERS)) autozero-tt

extra-benches:
	$(PIP) numpy
	mkdir -p $(RECORDS)
	$(MAKE) -k $(EXTRA)

outbuf-%:
	$(PYTHON) benches/outbuf.py --corner $* > $(RECORDS)/outbuf-$*.log 2>&1 || { tail -n 5 $(RECORDS)/outbuf-$*.log; exit 1; }

autozero-%:
	$(PYTHON) benches/autozero.py --corner $* > $(RECORDS)/autozero-$*.log 2>&1 || { tail -n 5 $(RECORDS)/autozero-$*.log; exit 1; }

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

behavioural:
	$(PYTHON) benches/behavioural/run.py

# loop at tt with a 1,000 ps tree, about half an hour on one thread
long-tree:
	mkdir -p $(RECORDS)
	$(PYTHON) model/run.py loop --corner tt --tree-ps 1000 2>&1 | tee $(RECORDS)/long-tree.log

# every block bench at the crossings of the specification's ranges, one process a bench
crossings:
	mkdir -p $(RECORDS)
	$(PYTHON) benches/crossings.py 2>&1 | tee $(RECORDS)/crossings.log
