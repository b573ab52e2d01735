CONFIG := signoff/tomsqrtlowpass.toml
CORNER := tt_027C_1v80
BENCHES := ac tune thd step startup idd noise offset cell trim
PYTHON ?= python3

.PHONY: sim test signoff blocks thd-sweep trim-yield layout clean

sim:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	@cat build/signoff/tomsqrtlowpass.sim.*/spec/table.md 2>/dev/null || true

test:
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

blocks:
	@for deck in benches/blocks/*.sp; do scripts/blocksim $$deck tt 27 1.8 || exit 1; done

thd-sweep trim-yield layout:
	@echo "$@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
