.. Written by hand until the next `make check` and `make datasheet`, which replace this file with the generated table.

No ``make check`` run has included the rows inl, pair_headroom (signoff/romad.toml) and
tail_headroom since they were added at commit 7a411f2, so this table is not generated yet. The
plot below comes from single ``signoff sim`` runs of the inl bench.
