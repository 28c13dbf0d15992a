# The model bench failed at ss_cold on a model check

The model bench first wrote its own .spiceinit (one thread, the kit's compatibility mode) in its run
folder. At ss_cold every deck then stopped with "Pclm is not positive" on a pmos bin of bias_ref, while the
same blocks ran in every signoff deck. signoff's start-up file also sets ng_nomodcheck, norefvalue and
numdgt, and ngspice read the run folder's file instead.

Fix: the bench writes no start-up file and runs ngspice with the one signoff provides through
SPICE_USERINIT_DIR, and it stops if that file is missing.
