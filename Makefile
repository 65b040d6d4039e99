# midband-rx

CONFIG := signoff/midband_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all tran bench unit test lock clean

all: tran

# main job: the channel transient at one corner
tran:
	signoff sim $(CONFIG) rx_tran --corner $(CORNER)

# any one bench, for example make bench BENCH=tia_loop CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# out-of-band IIP3 at typical
iip3:
	signoff sim $(CONFIG) rx_iip3 --corner tt

unit:
	tclsh tests/all.tcl

# unit tests, then the whole sign-off on every configuration
test:
	tclsh scripts/check_all.tcl $(CONFIGS)

lock:
	signoff lock

clean:
	rm -rf build
