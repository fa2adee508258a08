# Post commands of ld and startup broke in the shell

signoff runs each bench's post command through bash. The ld post passed `--x v(light)` and the
startup post `--trigger v(vdd):0.9 v(en):0.5` unquoted, and bash stopped at the parentheses with
a syntax error, so ld_assert, ld_hyst, both mismatch rows, startup and startup_settled gave no
value at any corner and the sign-off run failed. Each vector name with parentheses is now quoted
in signoff/henfiber_rx.toml (`'v(light)'`, `'v(vdd):0.9'`, `'v(en):0.5'`), and
`signoff sim signoff/henfiber_rx.toml ld --corner tt` and the same for startup gave their
figures before the whole run.
