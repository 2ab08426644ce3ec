# Controller through the stock OpenROAD flow on sky130hd: slack at both corners and the router's violations

.PHONY: flow

flow:
	flow/run_flow.sh
