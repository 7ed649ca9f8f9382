PYTHON ?= python3
CONFIG := signoff/warden-strip.toml

.PHONY: all deps gmid function test signoff clean

all: gmid

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

gmid: deps
	$(PYTHON) gmid/gmid.py --corner tt --temp 27
	$(PYTHON) gmid/gmid.py --corner ss --temp 85
	$(PYTHON) gmid/gmid.py --corner ff --temp -40

function: gmid
	signoff sim $(CONFIG) function --corner tt

test: gmid
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build
