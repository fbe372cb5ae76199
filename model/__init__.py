"""MOLT model"""
