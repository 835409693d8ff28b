# LOGIC THROUGH THE STOCK OPENROAD FLOW
# The same run as the flow bench of the sign-off, in build/flow.

FLOW_WORK := build/flow

.PHONY: flow flow-clean

flow:
	$(PYTHON) -m giebel.flow --work $(FLOW_WORK)

flow-clean:
	rm -rf $(FLOW_WORK)
