# signoff crashed on the ctrl_tb command

The first `signoff sim` of the ctrl_tb command stopped with a Python FileNotFoundError on
`spec/ctrl_tb/tt/command.log`, after the script itself had run to the end.

Cause: the script cleared old results with `rm -f "$out"/*.log`, and $out is $SIGNOFF_DIR, where signoff
writes the command's own log. The script deleted it while signoff was still writing to it.

Fix: the script removes only the files it makes, by name.
