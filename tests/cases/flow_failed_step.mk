# Flow target whose routing step fails, for the bench tests

flow:
	@echo "detailed routing stopped"
	@exit 1
