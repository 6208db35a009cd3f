.PHONY: flow
flow:
	logic/flow/run_flow.sh build/flow
