# the two-tone search at tt and at ss_cold, whose transients run longest, then code 0 and
# the optimum again at half the time step; one corner after the other, one core
CHARACTERISE_CORNERS ?= tt ss_cold

.PHONY: characterise
characterise: netlists | setup
	mkdir -p build/characterise
	for corner in $(CHARACTERISE_CORNERS); do \
	  $(WANGLE) im3 $(SPEC) --corner $$corner --accuracy --out build/characterise/im3 \
	    | tee build/characterise/im3-$$corner.out; \
	done
