write_db $build/parity9.odb
write_def $build/parity9.def
