# Review case decks: make run (needs build/extracted from make extract at the top)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
RUN := ../../build/review_cases
DECKS := $(wildcard *.sp)

.PHONY: run
run:
	mkdir -p $(RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RUN)/
	cp $(DECKS) $(RUN)/
	cd $(RUN) && for deck in $(DECKS); do echo "$$deck"; ngspice -b $$deck 2>&1 | grep -E '^[a-z_]+ += ' || exit 1; done
