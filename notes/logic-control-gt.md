# logic: `>` in a .control `let` is a redirection

Seen: `let count = 2*count + (v_s > vh)` failed with `Error: RHS "2*count + (v_s" invalid`,
and a file named `vh)` appeared in the run folder.

Cause: in ngspice's control language `>` redirects a command's output to a file.

Fix: compare with the word operators (`gt`, `lt`, `ge`, `le`) in .control lines.
