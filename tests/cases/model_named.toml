# configuration with its own name
name = "dev_records"
