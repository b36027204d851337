ROOT := ../..

.PHONY: all test reset smoke

all: test

test:
	$(MAKE) -C $(ROOT) -f rtl/Makefile.inc rtl-test

reset:
	$(MAKE) -C $(ROOT) -f rtl/Makefile.inc rtl-reset-test

smoke:
	$(MAKE) -C $(ROOT) -f rtl/Makefile.inc rtl-smoke
