CORNER ?= tt
PYTHON := build/venv/bin/python
CONFIG := signoff/pasquad.toml

.PHONY: venv loop ten logic model bench blocks crossings unit gds layout test clean

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

loop: venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

ten: venv
	signoff sim $(CONFIG) loop --corner $(CORNER) -D loop_mode=--ten

logic: venv
	signoff sim $(CONFIG) logic --corner tt

model: venv
	signoff sim $(CONFIG) model --corner $(CORNER)

bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

blocks: venv
	$(PYTHON) -m benches.blocks bias cp lpf refbuf pfd tspc8 quadmon --corner $(CORNER)

crossings: venv
	$(PYTHON) -m benches.crossings

unit: venv
	$(PYTHON) -m pytest -q tests

gds: venv
	$(PYTHON) layout/ringdiv.py build/gds/ringdiv.gds

layout: gds
	signoff extract signoff/ringdiv.toml ringdiv

test: unit layout
	signoff run $(CONFIG)
	signoff run signoff/ringdiv.toml

clean:
	rm -rf build
