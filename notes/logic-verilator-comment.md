# logic: a comment starting with "Verilator" stops the build

Seen: `%Error-BADVLTPRAGMA: rtl/bist_wrap.v:3:1: Unknown verilator comment` on a plain `//`
comment line whose first word was "Verilator".

Cause: Verilator reads `// verilator ...` comments (any case) as its own directives.

Fix: no comment line in rtl/ starts with that word; the wrapper's comment was reworded.
