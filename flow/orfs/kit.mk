# clkmon from kit cells alone
BLOCK_BUILD = kit
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
