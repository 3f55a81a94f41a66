# Netlist written without a missing symbol's device

## Seen
A throw-away schematic with two components whose symbols do not exist
(nosuchlib/no_such_symbol.sym and sky130_fd_pr/no_such_device.sym), netlisted
with the Makefile's command, gave exit status 0, nothing on stdout or stderr,
and a netlist that ended with

```
*  x99 -  no_such_symbol  IS MISSING !!!!
*  M99 -  no_such_device  IS MISSING !!!!
.ends
```

The devices were left out and `test -s` passed. With $PDK unset, the
project's xschemrc failed to source the kit's xschemrc: xschem exited 10 and
still wrote a netlist with 62 such lines, every kit device among them.

## Cause
xschem puts a comment in place of each instance whose symbol it cannot find,
and does not count it as an error. The project's xschemrc read $env(PDK)
without a default.

## Fix
The netlist rule greps the netlist for 'IS MISSING', prints the lines, removes
the netlist and fails. xschemrc sets PDK to sky130A where it is unset or
empty, as the kit's own xschemrc does, and the netlist of chopper with PDK
unset is the same as with PDK=sky130A.
