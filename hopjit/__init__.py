"""hopjit measurement and model code"""
