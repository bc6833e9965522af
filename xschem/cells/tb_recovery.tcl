# Recovery testbench, short form: the clock starts with EN high from a state
# set by .ic on the four capacitors, the watchdog and both latches, or runs
# from its start state and sees EN low for a short pulse; the cases and their
# measurement are bench/recovery.ctl

nr::schematic::recovery_bench tb_recovery
