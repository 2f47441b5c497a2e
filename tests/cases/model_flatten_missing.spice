* model_flatten_missing: includes a file that does not exist
.include tests/cases/model_no_such_file.spice
