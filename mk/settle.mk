.PHONY: settle

# the reference's stability with capacitance on rref and the array's conductance after
# start-up, on both views; writes reports/settle-ngc_bias.md and fails on any failure
settle: netlists pex | setup
	$(WANGLE) settle
