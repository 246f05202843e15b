PYTHON ?= python3
FLAVOUR ?= small
FLAVOURS = small large

.PHONY: all install tables build build-all extract test ring-check signoff jitter clean

all: install build

install:
	$(PYTHON) -m pip install --quiet -e .

tables:
	$(PYTHON) -c "from sanfrontsizer import gmid; gmid.build_tables()"

build: tables
	$(PYTHON) -m sanfrontsizer build flavours/$(FLAVOUR).yaml

build-all: tables
	for flavour in $(FLAVOURS); do $(PYTHON) -m sanfrontsizer build flavours/$$flavour.yaml || exit 1; done

# signoff's extraction, with the fingers that Magic writes one by one merged into parallel groups for the benches
extract:
	for flavour in $(FLAVOURS); do \
		signoff extract signoff/extraction.toml -D flavour=$$flavour -D top=channel_$$flavour || exit 1; \
		$(PYTHON) -m sanfrontsizer.extract build/extracted/channel_$$flavour.spice build/extracted/channel_$$flavour.merged.spice || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q

# the jitter bench outside sign-off, on the extracted cells at tt (about 5 minutes for the small flavour and 9 for the large one on one core), and
# the datasheet's histograms of its ToT-mode arrival times; a bench that fails still leaves the modes it measured
jitter:
	for flavour in $(FLAVOURS); do \
		$(PYTHON) -m sanfrontsizer.measure.jitter tt build/extracted/channel_$$flavour.merged.spice build/jitter/$${flavour}_tt \
			|| echo "jitter bench of $$flavour failed"; \
		$(PYTHON) -m sanfrontsizer.measure.histogram build/jitter/$${flavour}_tt/arrivals_tot.txt doc/jitter_$${flavour}_tt.png || exit 1; \
	done

ring-check:
	$(PYTHON) -m sanfrontsizer.layout.rings build/layout/*/channel_*.gds

signoff: build extract
	signoff run signoff/channel.toml -D flavour=$(FLAVOUR) -D top=channel_$(FLAVOUR)

clean:
	rm -rf build
