include = "tests/cases/datasheet_table/limits.toml"
