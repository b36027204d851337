ROOT := ../..

.PHONY: all test smoke

all: test

test:
	$(MAKE) -C $(ROOT) -f rtl/Makefile.inc rtl-test

smoke:
	$(MAKE) -C $(ROOT) -f rtl/Makefile.inc rtl-smoke
