# domsaw make targets
PYTHON ?= python3
CORNER ?= tt

.PHONY: test loop signoff sizing behavioural

test:
	$(PYTHON) -m pytest -q

loop:
	signoff sim signoff/domsaw.toml loop --corner $(CORNER)

signoff:
	signoff run signoff/domsaw.toml

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

behavioural:
	$(PYTHON) benches/behavioural/run.py
