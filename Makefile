BUILD ?= build
include rtl/testmode.mk
