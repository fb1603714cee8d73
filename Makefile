# klovis-sense
.PHONY: all test clean
all:

include $(wildcard mk/*.mk)

clean:
	rm -rf build
