# Front sizing study: make report
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TABLES := tables.md.tmp

# report_text.md holds the prose, and its @tables@ line takes what run.py prints
.PHONY: report
report:
	python3 run.py > $(TABLES) || { rm -f $(TABLES); exit 1; }
	sed -e '/^@tables@$$/{r $(TABLES)' -e 'd;}' report_text.md > report.md
	rm -f $(TABLES)
