# putik_tx through the stock flow
export DESIGN_NAME = putik_tx
include $(PUTIK_ROOT)/flow/common.mk
